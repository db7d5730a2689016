// Liberty of a slice at one corner, from its characterisation data and its recipe.
#pragma once
#include <string>

#include "tech/recipe.h"
#include "views/char_data.h"

namespace bs {

// `area_um2` is the slice's boundary area. Pins, directions, domains, functions, arcs and the
// level-shifter attributes come from the recipe; tables, capacitances and leakage from `c`.
std::string liberty_text(const CharData& c, const Recipe& r, double area_um2);

// The Verilog model's delays of one arc: (rise, fall) in ns at the table point it names.
struct ModelDelay {
  double rise_ns = 0, fall_ns = 0;
  size_t slew_index = 0, load_index = 0;
};
ModelDelay model_delay(const CharData& c, const CharArc& a);

// Verilog model: each output assigned its function, specify delays of every arc from the
// Liberty (model_delay); power pins under `ifdef USE_POWER_PINS`.
std::string verilog_text(const CharData& c, const Recipe& r);

}  // namespace bs
