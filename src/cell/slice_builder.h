// Draws a placed slice: devices, taps, wells, implants, rails, columns, tracks, pins.
#pragma once
#include "cell/slice_plan.h"
#include "core/layout.h"
#include "tech/rules.h"

namespace bs {

// Geometry of the slice in integer nm, each shape tagged with its net where it has one.
Cell build_slice(const SlicePlan& plan, const Placement& pl, const Rules& rules);

}  // namespace bs
