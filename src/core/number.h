// Whole-word number reading for every text reader (.char, CDL, template, command line): a
// word is a number only when all of it is one. Stream extraction and std::stod read a prefix
// ("0.4486x3" as 0.4486, "2x" as 2) and an unread word as 0; a reader that takes those turns
// a garbled file into wrong views, so none does.
#pragma once
#include <cerrno>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <string>

namespace bs {

// True, with `out` set, when all of `w` is one finite decimal number ("0.4486", "-1e-3",
// "25"). Not: "", "abc", "0.4486x3", " 1", "nan", "inf", hex ("0x1p3"), a value outside
// double's range. `out` is left alone on false.
inline bool parse_number(const std::string& w, double& out) {
  if (w.empty() || w.find_first_not_of("0123456789+-.eE") != std::string::npos) return false;
  errno = 0;
  char* end = nullptr;
  const double v = std::strtod(w.c_str(), &end);
  if (end != w.c_str() + w.size() || errno == ERANGE || !std::isfinite(v)) return false;
  out = v;
  return true;
}

// True, with `out` set, when all of `w` is one whole decimal number within int's range
// ("3", "-2", "+4"). Not: "", "2x", "2.0", "1e3", " 3".
inline bool parse_whole(const std::string& w, int& out) {
  if (w.empty() || w.find_first_not_of("0123456789+-") != std::string::npos) return false;
  errno = 0;
  char* end = nullptr;
  const long v = std::strtol(w.c_str(), &end, 10);
  if (end != w.c_str() + w.size() || errno == ERANGE || v < INT_MIN || v > INT_MAX) return false;
  out = static_cast<int>(v);
  return true;
}

}  // namespace bs
