// The kit's MOS devices and the W/L range each model is valid for, as the kit's model files
// state it in their "Valid range for model" headers (never retyped).
#pragma once
#include <map>
#include <string>

#include "core/geom.h"

namespace bs {

struct ModelRange {
  std::string device;            // kit device (subcircuit) name, e.g. sg13_hv_pmos
  Coord l_min = 0, l_max = 0;    // gate length, nm
  Coord w_min = 0, w_max = 0;    // width of one finger (w / ng), nm
  std::string file;              // model file the range was read from
  int line = 0;                  // line of its "Valid range for model" header
};

struct KitModels {
  std::map<std::string, ModelRange> devices;  // by kit device name
  const ModelRange* find(const std::string& device) const {
    auto it = devices.find(device);
    return it == devices.end() ? nullptr : &it->second;
  }
};

// Reads sg13g2_moslv_parm.lib and sg13g2_moshv_parm.lib in `models_dir`. Each header's
// "L = (a - b)um [nmos|pmos]" and "W = (a - b)um" lines apply to the `.model sg13g2_<x>_psp`
// that follows it, which the kit's subcircuit sg13_<x> instantiates; an L line qualified by
// nmos or pmos applies to that type only. Throws BS-140 (a file cannot be read), BS-141 (a
// model without a complete range) or BS-142 (a file with no model); all three say nokit.
KitModels read_kit_models(const std::string& models_dir);

}  // namespace bs
