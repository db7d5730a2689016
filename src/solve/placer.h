// The slice's placement and track model, solved with OR-Tools CP-SAT (the only file that
// includes it).
#pragma once
#include <cstdint>

#include "cell/slice_plan.h"
#include "tech/rules.h"

namespace bs {

struct SolverLimits {
  int seed = 1;                  // CP-SAT random seed; one worker, so a run repeats exactly
  double width_dtime = 200.0;    // deterministic-time budget (CP-SAT's count of work, not seconds) to prove the least width
  double length_dtime = 20.0;    // budget for the Metal2 length at that width
};

// Least width in sites at the fixed pitch (proven least, or BS-302), then the least Metal2
// column length the length budget finds at that width. Throws BS-301 when no placement
// exists within the recipe's max_sites, naming the rule groups of an infeasible core, and
// BS-302 when the budget runs out before the least width is proven.
Placement place_slice(const SlicePlan& plan, const Rules& rules, const SolverLimits& lim);

}  // namespace bs
