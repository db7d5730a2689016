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
  std::map<std::string, std::vector<double>> tables;
};

struct CharData {
  std::string path;
  std::string cell, corner, process;
  double vdd = 0, vddh = 0, temp = 0;
  std::vector<double> slews_ns, loads_pf;                   // index_1, index_2
  std::vector<CharArc> arcs;
  std::map<std::string, double> pin_cap_pf;
  std::vector<std::pair<std::string, double>> leakage_nw;   // input state "A=0,B=1" -> nW
  // The spec's operating range of each supply domain (min, max V; the same in every corner's
  // file) and its design limits (max_transition ns, max_capacitance pF), which the Liberty
  // may tighten, never loosen.
  std::map<std::string, std::pair<double, double>> supply_range_v;
  std::map<std::string, double> limits;
  double at(const CharArc& a, const std::string& table, size_t i, size_t j) const {
    return a.tables.at(table)[i * loads_pf.size() + j];
  }
  const CharArc* arc(const std::string& related, const std::string& pin) const;
};

// Reads a .char file; throws BS-510..518 and BS-526 naming the file and the missing or
// malformed item.
// Each arc needs the four timing tables; power tables are optional.
CharData read_char(const std::string& path);

// The data against the recipe: its cell and axes, an arc of the same sense for every
// recipe arc and no other, a pin capacitance for every input, a leakage for every input
// state, a supply range for every signal pin's domain and both limits. Throws BS-519..525,
// BS-527, BS-528.
void check_char(const CharData& c, const Recipe& r);

// The recipe's input state `bits` (bit k: input k) as the .char file writes it ("A=0,B=1").
std::string state_text(const Recipe& r, unsigned bits);

}  // namespace bs
