// Numbered messages. As in OpenROAD, the number is written at the call site: one number, one
// call site (tests/test_10 checks it), and a number once given never changes its meaning.
// Ranges: 1xx kit, kit models and template; 2xx schematic, recipe and plan; 3xx solver;
// 4xx geometry check; 5xx writers and characterisation data; 9xx command line.
#pragma once
#include <stdexcept>
#include <string>

namespace bs {

// An error that stops generation; what() is "BS-<id>: <text>". `nokit` marks the errors
// that mean "no SG13G2 kit here" (bslice exits 3 on those, 2 on the others).
struct Error : std::runtime_error {
  int id;
  bool nokit;
  Error(int id_, const std::string& text, bool nokit_ = false)
      : std::runtime_error("BS-" + std::to_string(id_) + ": " + text), id(id_), nokit(nokit_) {}
};

}  // namespace bs
