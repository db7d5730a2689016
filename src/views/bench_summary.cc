#include "views/bench_summary.h"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "core/error.h"

namespace bs {

const std::vector<std::string> kBenchEntries = {"cell_rise",   "cell_fall",   "rise_transition", "fall_transition",   "rise_power",
                                                "fall_power",  "capacitance", "leakage_power",   "cell_leakage_power",
                                                // A latch's checks: the Liberty value over the bench's capture boundary.
                                                "setup_rise",  "setup_fall",  "hold_rise",       "hold_fall",         "min_pulse_width"};

BenchSummary read_bench(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error(530, "cannot read bench summary " + path);
  BenchSummary b;
  b.path = path;
  std::string line;
  int no = 0;
  size_t next_entry = 0;  // entries come in kBenchEntries order, each at most once
  while (std::getline(f, line)) {
    ++no;
    std::istringstream ls(line);
    std::string k, name, rest;
    if (!(ls >> k) || k[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(no) + ": ";
    if (k == "cell" || k == "corner") {
      if (!(ls >> name) || (ls >> rest)) throw Error(531, where + "`" + k + " NAME` expected");
      (k == "cell" ? b.cell : b.corner) = name;
    } else if (k == "worst") {
      double ratio = 0;
      if (!(ls >> name >> ratio) || (ls >> rest) || !(ratio > 0)) throw Error(535, where + "`worst ENTRY RATIO` with a ratio > 0 expected");
      const auto it = std::find(kBenchEntries.begin(), kBenchEntries.end(), name);
      if (it == kBenchEntries.end()) throw Error(536, where + "unknown entry type " + name);
      const size_t idx = size_t(it - kBenchEntries.begin());
      if (idx < next_entry) throw Error(532, where + name + " twice or out of order");
      next_entry = idx + 1;
      b.worst.push_back({name, ratio});
    } else {
      throw Error(537, where + "unknown line `" + k + "`");
    }
  }
  if (b.cell.empty() || b.corner.empty() || b.worst.empty()) throw Error(538, path + ": needs cell, corner and at least one worst line");
  return b;
}

}  // namespace bs
