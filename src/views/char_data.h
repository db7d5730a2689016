// Characterisation data of one cell at one corner, as flow/characterize.py writes it.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "tech/recipe.h"

namespace bs {

// One arc's tables, each row-major over slews x loads. Timing tables are ns, power pJ.
struct CharArc {
  std::string related, pin, sense;
  std::string when;  // side inputs as written, "B=1,C=0"; empty without side inputs
  std::string type = "combinational";  // or rising_edge (a latch's enable arc)
  std::map<std::string, std::vector<double>> tables;
};

// One timing check's tables (ns) over the constraint axis index_c: setup_falling and
// hold_falling row-major over the constrained pin's slew x the related pin's slew, their
// rise_constraint for the constrained pin rising and fall_constraint for it falling;
// min_pulse_width one value per related slew, rise_constraint (a high pulse).
struct CharCheck {
  std::string type, pin, related;
  std::map<std::string, std::vector<double>> tables;
};

struct CharData {
  std::string path;
  std::string cell, corner, process;
  double vdd = 0, vddh = 0, temp = 0;
  std::vector<double> slews_ns, loads_pf;                   // index_1, index_2
  std::vector<CharArc> arcs;
  std::vector<double> constraint_slews_ns;                  // index_c (a latch's checks)
  std::vector<CharCheck> checks;
  std::map<std::string, double> pin_cap_pf;
  // Input state "A=0,B=1" -> nW; a latch's held state names its outputs too, "D=0,CLK=0,Q=1".
  std::vector<std::pair<std::string, double>> leakage_nw;
  // The spec's operating range of each supply domain (min, max V; the same in every corner's
  // file) and its design limits (max_transition ns, max_capacitance pF), which the Liberty
  // may tighten, never loosen.
  std::map<std::string, std::pair<double, double>> supply_range_v;
  std::map<std::string, double> limits;
  double at(const CharArc& a, const std::string& table, size_t i, size_t j) const {
    return a.tables.at(table)[i * loads_pf.size() + j];
  }
  const CharArc* arc(const std::string& related, const std::string& pin) const;
  const CharCheck* check(const std::string& type, const std::string& pin) const;
  // Point (i, j) of a setup/hold table: constrained slew i, related slew j.
  double constraint_at(const CharCheck& k, const std::string& table, size_t i, size_t j) const {
    return k.tables.at(table)[i * constraint_slews_ns.size() + j];
  }
};

// Reads a .char file; throws BS-510..518, BS-526, BS-550..552 and BS-557..559 naming the file
// and the missing or malformed item, and for a line its number and key. Every line must be
// one of the keys, with its count of values, each read whole (a value that is not all a
// number is BS-511, never 0 or its numeric prefix); a key, pin, state, range, limit, arc,
// check table or arc table given twice is BS-559, an unknown key BS-558.
// Each arc needs the four timing tables; power tables are optional.
CharData read_char(const std::string& path);

// The data against the recipe: its cell and axes, an arc of the same sense for every
// recipe arc and no other, a pin capacitance for every input, a leakage for every input
// state (a latch: every held state), a supply range for every signal pin's domain and both
// limits; a latch's checks with their tables over index_c, the first, middle and last of the
// recipe's slews. Throws BS-519..525, BS-527, BS-528, BS-553..556.
void check_char(const CharData& c, const Recipe& r);

// The recipe's input state `bits` (bit k: input k) as the .char file writes it ("A=0,B=1").
std::string state_text(const Recipe& r, unsigned bits);

// The states whose leakage the .char file gives, as it writes them: every input state of a
// combinational cell; a latch's held states in the kit's order (sg13g2_dlhq_1): the data
// low then high, the enable low (the output holding 0, then 1) then high (following).
std::vector<std::string> leakage_states(const Recipe& r);

// The constraint axis of a latch's checks: the first, middle and last of the recipe's slews.
std::vector<double> constraint_slews(const Recipe& r);

}  // namespace bs
