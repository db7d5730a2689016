// Markdown datasheet of a slice: the template restated, pins, size, devices, timing.
#pragma once
#include <string>
#include <vector>

#include "cell/slice_plan.h"
#include "tech/recipe.h"
#include "views/bench_summary.h"
#include "views/char_data.h"
#include "views/soa_summary.h"

namespace bs {

// `bench`: the independent bench's summaries (any corners of `corners`); their table is left
// out when there is none. `soa`: the safe-operating check's summary (none or one).
std::string datasheet_text(const SlicePlan& plan, const Placement& pl, const Recipe& r, const std::vector<CharData>& corners,
                           const std::vector<BenchSummary>& bench, const std::vector<SoaSummary>& soa);

}  // namespace bs
