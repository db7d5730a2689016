// The Verilog model of a slice, from its typ characterisation data and its recipe.
#pragma once
#include <cstddef>
#include <string>

#include "tech/recipe.h"
#include "views/char_data.h"

namespace bs {

// The Verilog model's delays of one arc: (rise, fall) in ns at the table point it names.
struct ModelDelay {
  double rise_ns = 0, fall_ns = 0;
  size_t slew_index = 0, load_index = 0;
};
ModelDelay model_delay(const CharData& c, const CharArc& a);

// A latch model's timing-check values (ns): each check's table at the middle point of the
// constraint axis index_c (both axes of setup/hold), as model_delay takes the middle of the
// delay tables. rise: the data pin rising, fall: falling; mpw: the enable's high pulse.
struct ModelChecks {
  double setup_rise = 0, setup_fall = 0, hold_rise = 0, hold_fall = 0, mpw = 0;
  size_t slew_index = 0;
};
ModelChecks model_checks(const CharData& c, const Recipe& r);

// Verilog model: each output assigned its function, specify delays of every arc from the
// Liberty (model_delay); power pins under `ifdef USE_POWER_PINS`. A latch (kind latch): a
// transparent-high latch IQ whose data path and procedural window checks agree with the
// hardware outside the setup/hold windows (model_checks) and set IQ to x inside them or on a
// too narrow enable pulse; the specify block adds the edge path of the enable and the
// $setuphold / $width checks with the same values. Throws BS-560 when the checks cannot be
// modelled so (module comment in the text).
std::string verilog_text(const CharData& c, const Recipe& r);

}  // namespace bs
