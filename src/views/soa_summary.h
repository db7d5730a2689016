// The safe-operating check's summary of one cell (flow/soa_check.py writes it in
// build/soa/<cell>.soa): its stress corner, stimulus, the spec's limit of each oxide class and
// the worst peak of each class that has devices:
//   cell NAME / process P / supply VDD VDDH / temperatures T... / slew_ns S / load_pf C /
//   limit lv V / limit hv V / `worst <lv|hv> <device> <gs|gd|ds> <peak V> <temperature C> <load pF>`
// The datasheet restates it with the margin (limit - peak); it does not judge it (the check
// and its tests do, and `make` stops on a failing cell before the datasheet is written).
#pragma once
#include <map>
#include <string>
#include <vector>

namespace bs {

struct SoaWorst {
  std::string device, pair;  // schematic device(s), gs / gd / ds
  double peak_v = 0, temp_c = 0, load_pf = 0;
};

struct SoaSummary {
  std::string path, cell, process;
  double vdd = 0, vddh = 0, slew_ns = 0, load_pf = 0;
  std::vector<double> temps_c;
  std::map<std::string, double> limit_v;     // lv, hv
  std::map<std::string, SoaWorst> worst;     // lv, hv (a class without devices has none)
};

// Throws BS-540 (unreadable), BS-541 (a line's values malformed), BS-542 (unknown line),
// BS-543 (a key, limit or worst class twice), BS-544 (an oxide class not known), BS-548 (a
// pair not known), BS-545 (a key missing), BS-549 (no worst line).
SoaSummary read_soa(const std::string& path);

}  // namespace bs
