// A cell's recipe (cells/<cell>.recipe): what the schematic does not say. Key-value lines
// like the template's; `#` starts a comment; `pin` and `function` repeat.
//   cell NAME                      the schematic's subckt
//   kind combinational|latch       (clock_gate, clock_mux: reserved, not built yet)
//   latch enable PIN data_in PIN   kind latch only: the Liberty latch (IQ, IQN), transparent
//                                  while the enable pin is high; the outputs' functions name
//                                  IQ or IQN
//   level_shifter LH|HL|none       LH: inputs on VDD, outputs on VDDH; HL the other way
//   pin NAME input|output DOMAIN   DOMAIN VDD or VDDH: the supply the pin swings to
//   pin NAME power|ground          the template's supplies: VDD, VDDH power; VSS ground
//   function OUTPUT EXPR           Liberty syntax, over input pins
//   slews_ns V V ...               characterisation axes, increasing
//   loads_pf V V ...
// Placement hints (optional):
//   max_sites N                    the widest slice the placer may try (default 40)
//   nmos_finger_max_um V           NMOS fingers are folded to at most V (default: as drawn)
//   strip DEV DEV ...              these devices in one strip, in this order, sharing diffusions
//                                  (repeats; devices not named are chained automatically)
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "core/geom.h"
#include "tech/cdl.h"
#include "tech/logic.h"

namespace bs {

struct RecipePin {
  std::string name, direction, domain;  // domain: VDD/VDDH for signals, the pin itself for supplies
  int line = 0;
};

// One timing arc: `related` input to `pin` output; `when` holds the other inputs at values
// that let the related pin through (the characterisation bench's side inputs). A latch's
// data arc is combinational (transparent, the enable held high); its enable arc is
// `rising_edge` and non_unate (the output takes the stored value, either way).
struct RecipeArc {
  std::string related, pin, sense;  // sense: positive_unate, negative_unate or non_unate
  std::vector<std::pair<std::string, int>> when;
  std::string type = "combinational";  // Liberty timing_type: combinational or rising_edge
};

// A timing check of a sequential cell: Liberty timing_type on `pin` against `related`
// (setup_falling and hold_falling of a latch's data against its enable closing;
// min_pulse_width of the enable high, where pin and related are the enable).
struct RecipeCheck {
  std::string type, pin, related;
};

// The latch of kind latch: Liberty `latch (IQ, IQN) { enable; data_in; }`.
struct RecipeLatch {
  std::string enable, data_in;
};

struct Recipe {
  std::string path;
  std::string cell, kind, level_shifter;
  std::vector<RecipePin> pins;
  std::map<std::string, Logic> functions;  // output pin -> its function
  std::vector<RecipeArc> arcs;             // derived from the functions (and the latch)
  RecipeLatch latch;                       // kind latch only
  std::vector<RecipeCheck> checks;         // kind latch: setup, hold, pulse width
  std::vector<double> slews_ns, loads_pf;
  int max_sites = 40;
  Coord nmos_finger_max = 0;               // 0: NMOS fingers as the schematic draws them
  std::vector<std::pair<int, std::vector<std::string>>> strips;  // hint lines: (line, devices)
  std::map<std::string, int> lines;        // key -> line of its first appearance

  std::vector<std::string> inputs() const;   // signal inputs, recipe order
  std::vector<std::string> outputs() const;
  std::vector<std::string> signals() const;  // inputs and outputs, recipe order
  const RecipePin* pin(const std::string& name) const;
  // "path:line: key 'k'" for messages about key k.
  std::string where(const std::string& key) const;
};

// Reads and checks a recipe on its own (syntax, keys, values, functions, arcs). Throws
// BS-220..245, each naming the file, the line and the key.
Recipe read_recipe(const std::string& path, const std::string& cell);

// Recipe pins against the schematic's ports: every pin a port and every port a pin, in the
// recipe's order. Throws BS-246 (a recipe pin not in the CDL), BS-247 (a CDL port not in the
// recipe) or BS-258 (the .SUBCKT line in another order than the recipe's pin lines).
void check_recipe_ports(const Recipe& r, const Subckt& sc);

}  // namespace bs
