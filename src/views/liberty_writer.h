// Liberty of a slice at one corner, from its characterisation data and its recipe.
#pragma once
#include <string>

#include "tech/recipe.h"
#include "views/char_data.h"

namespace bs {

// `area_um2` is the slice's boundary area. Pins, directions, domains, functions, arcs and the
// level-shifter attributes come from the recipe; tables, capacitances and leakage from `c`.
std::string liberty_text(const CharData& c, const Recipe& r, double area_um2);

// The library's max transition (ns): the spec's limit, or the table's last slew when that is
// lower (no slew beyond the table is claimed).
double max_transition_ns(const CharData& c);

// An output's max_capacitance (pF): the largest load, up to the spec's limit and the table's
// last load, at which every arc's rise and fall transition stays within max_transition_ns at
// every tabled slew (linear in the load between table points, as STA interpolates), rounded
// down to 4 significant digits. Throws BS-529 when even the first load is over.
double max_capacitance_pf(const CharData& c, const Recipe& r, const std::string& pin);

// cell_leakage_power (nW): the mean over the input states, each state equally likely (the
// kit's sg13g2_stdcell convention).
double cell_leakage_nw(const CharData& c);

}  // namespace bs
