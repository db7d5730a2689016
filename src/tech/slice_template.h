// The slice template: pitch, sites, rails, VDDH track, pin tracks, NWell gap, taps.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "core/geom.h"
#include "tech/rules.h"

namespace bs {

struct SliceTemplate {
  std::string path;
  std::string kit;            // must be "ihp-sg13g2"
  Coord pitch = 0;            // slice height: rows x row height
  int rows = 0;
  Coord row_height = 0;
  Coord site_width = 0;
  Coord rail_width = 0;       // Metal1 VSS/VDD rails, centred on the row edges
  Coord vddh_y = 0;           // centre of the Metal3 VDDH track
  Coord vddh_width = 0;
  Coord pin_pitch = 0;        // Metal2 pin tracks: x = offset + k * pitch
  Coord pin_offset = 0;
  Coord nwell_gap = 0;        // 1.2 V NWell to 3.3 V NWell, inside the slice
  Coord hv_nwell_edge = 0;    // 3.3 V NWell to the right edge
  Coord core_psd_reach = 0;   // the core cells' pSD beyond their edge, so over our left edge
  Coord signal_pitch = 0;     // in-slice Metal3 signal tracks
  std::vector<std::string> taps;
};

// Kit site read from the kit's stdcell LEF (SITE CoreSite ... SIZE w BY h), and the Metal2
// routing grid of its technology LEF (LAYER Metal2 ... PITCH p ; OFFSET o): the tracks a
// block's router uses, from the die origin, so from a slice's origin too (slices sit on the
// site grid). BS-107 unreadable, BS-108 no site, BS-109 no Metal2 pitch.
struct KitSite {
  Coord width = 0, height = 0;
  Coord m2_pitch = 0, m2_offset = 0;
};
KitSite read_core_site(const std::string& stdcell_lef, const std::string& tech_lef);

// Reads and checks a template (pins on the kit's Metal2 grid: BS-133). Throws BS-110..114 naming the key (and the kit rule it
// breaks) for a missing file, a missing key, a malformed value or a rule violation.
SliceTemplate read_template(const std::string& path, const Rules& rules, const KitSite& site);

}  // namespace bs
