// Worst Liberty/simulated ratio per entry type of one cell at one corner, as the independent
// bench (flow/liberty_bench.py) writes it in build/bench/<cell>_<corner>.bench:
//   cell NAME / corner NAME / `worst <entry> <ratio>` per entry type, in kBenchEntries order.
// The datasheet restates them; it does not judge them (the bench and its tests do).
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace bs {

// Entry types in the order the bench writes and the datasheet prints them.
extern const std::vector<std::string> kBenchEntries;

struct BenchSummary {
  std::string path, cell, corner;
  std::vector<std::pair<std::string, double>> worst;  // entry type -> Liberty / simulated
};

// Throws BS-530 (unreadable), BS-531 (malformed cell/corner line), BS-535 (malformed worst
// line), BS-536 (unknown entry type), BS-537 (unknown line), BS-532 (an entry twice or out of
// order), BS-538 (no cell, corner or worst line).
BenchSummary read_bench(const std::string& path);

}  // namespace bs
