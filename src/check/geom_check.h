// The generator's own geometry check, with Boost.Polygon (the only module that includes it).
#pragma once
#include <string>
#include <vector>

#include "core/layout.h"
#include "tech/rules.h"

namespace bs {

struct Violation {
  std::string rule;  // kit rule id, e.g. "M1.b"
  std::string text;
  Point at;
};

// The NWell the template promises beyond the slice's right edge: a mirrored neighbour's 3.3 V
// NWell (net `net`) from x = `x0` (the right edge plus the template's hv_nwell_edge) over
// y0..y1. It takes part in the NW.b1 check only: a core NWell keeps the gap from it even in a
// slice that has no 3.3 V NWell of its own.
struct NeighbourWell {
  std::string net;
  Coord x0 = 0, y0 = 0, y1 = 0;
};

// Width and space of every layer the generator draws, the NW.b1 gap between NWells of
// different nets (the neighbour's included, when given), Cont enclosure (Cnt.c in Activ or
// Cnt.d in GatPoly, else Cnt.g), and shorts (touching shapes of different nets on one
// conductor layer). Space is measured square-cornered (Chebyshev), stricter than the kit deck
// at diagonal corners; notches inside one merged polygon are left to the kit deck.
std::vector<Violation> check_cell(const Cell& cell, const Rules& rules, const NeighbourWell* right = nullptr);

}  // namespace bs
