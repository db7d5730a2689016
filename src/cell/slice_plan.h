// The slice as the placer sees it: strips of transistors in four lanes, their terminal
// columns, and the vertical frame derived from the template and the kit rules.
#pragma once
#include <algorithm>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "core/geom.h"
#include "tech/cdl.h"
#include "tech/kit_models.h"
#include "tech/recipe.h"
#include "tech/rules.h"
#include "tech/slice_template.h"

namespace bs {

// Lanes, bottom to top: row 0 NMOS, row 0 PMOS, row 1 PMOS, row 1 NMOS. Row 1 is row 0
// mirrored about the VDD rail, as two abutted core rows are.
enum LaneId : int { kRow0N = 0, kRow0P = 1, kRow1P = 2, kRow1N = 3 };
inline int lane_row(int lane) { return lane == kRow0N || lane == kRow0P ? 0 : 1; }
inline bool lane_is_p(int lane) { return lane == kRow0P || lane == kRow1P; }

// One gate finger of a strip; x is the finger centre from the strip's active left edge.
struct GateFinger {
  std::string device;
  std::string net;
  Coord x = 0, l = 0;
};

// The gate of one device in a strip: its fingers joined by a poly strap along the pad row
// (x0..x1, over the fingers), and one contact pad (Cont, Metal1, Via1) whose centre the
// solver chooses in lo..hi. The range keeps the pad's poly Gat.b from the other devices'
// fingers and the pad inside the strip's x extent, so pads of neighbouring strips keep
// Act.b (> M1.b, Gat.b) apart; an empty range is BS-271 (an lv finger between two signal
// diffusions of a series stack has no room).
struct GatePad {
  std::string device, net;
  Coord x0 = 0, x1 = 0;  // poly strap: left edge of the first finger to right edge of the last
  Coord lo = 0, hi = 0;  // pad centre range
};

// One diffusion region of a strip, between fingers or at an end.
struct DiffRegion {
  std::string net;
  Coord x0 = 0, x1 = 0;
  Coord cx = 0;           // contact column centre: Cnt.f from the gate at strip ends
  bool contacted = true;  // false for the inner node of a series stack (no other connection)
  // Dog-bone ear: x span of the Activ widened to one contact's height (Strip::diff_w) on
  // the rail side, Gat.d clear of the gate fingers. Empty (ear_x0 == ear_x1) when the
  // finger itself holds a contact or the region has none.
  Coord ear_x0 = 0, ear_x1 = 0;
};

struct Strip {
  std::string name;
  std::vector<std::string> devices;  // in strip order
  int lane = 0;  // row-0 lane of its type; the placer may move it to row 1
  bool hv = false, pmos = false, tap = false;  // tap: NWell tie (ntap) in a PMOS lane
  std::string well;  // PMOS and ntap: the NWell's net (the PMOS body); empty for NMOS
  // PMOS whose pSD (pSD.i/pSD.i1 over its Activ) would end within pSD.b of the VDD rail's
  // centre line (psd_near_mid): an hv one is drawn up to that line instead, where the other
  // row's does the same (psd_to_mid). An lv one never is: the core ntap under the VDD rail
  // lies there (N+ Activ, pSD.d1), and p_top_max_lv already keeps its pSD pSD.d1 below that
  // ntap, so two lv pSDs of the two rows stay 2 (tap_half + pSD.d1) > pSD.b apart; it keeps
  // pSD.b in x from an hv pSD drawn to the line in the other row (placer).
  bool psd_near_mid = false;
  bool psd_to_mid = false;
  // PMOS whose VDDH Via1s sit at the rail end of their contact bars, the bars drawn past the
  // Activ up to M1.b from the VDD rail (as the ntap's), not at the Activ's own top end: on a
  // narrow Activ that end is the signal vias' row, whose columns no gate pad column passes
  // below (M2.b), and a pad boxed in by the strip's columns needs the VDDH one out of its way
  // (plan_slice, vddh_to_rail).
  bool vddh_at_rail = false;
  Coord w = 0;                                  // active height (finger width)
  Coord diff_w = 0;  // Activ height at contacted diffusions: w, or Cnt.a + 2 Cnt.c for a dog-bone
  Coord length = 0;                             // active x extent
  std::vector<GateFinger> gates;
  std::vector<DiffRegion> diffs;
  std::vector<GatePad> pads;  // one per device, left to right
};

// A Metal2 riser from the strip to its net's Metal3 track: from a lone contact's Via1, from
// a strap, or from a gate pad. Its x (strip-relative, before flipping) lies in lo..hi: fixed
// for a lone contact, anywhere along a strap's vias, anywhere in a pad's range.
struct Terminal {
  int strip = 0;
  Coord lo = 0, hi = 0;
  Coord y_via0 = 0;   // Via1 row (or strap centre line) with the strip in row 0; row 1 mirrors about the VDD rail
  std::string net;
  bool gate = false;
  int pad = -1;       // index into the strip's pads (gate terminals)
  int strap = -1;     // index into SlicePlan::straps (a strapped net's one riser)
};

// The contacts of one signal net in one strip joined by a horizontal Metal2 strap through
// their Via1s (all on one row), so the net needs one riser there, not one per finger. A net
// is strapped only where the strap keeps M2.b from every other net's via landing in the
// strip (plan_slice); the solver keeps every other Metal2 shape M2.b from it.
struct Strap {
  int strip = 0;
  std::string net;
  std::vector<Coord> via_x;  // contact centres, strip-relative, increasing
  Coord y_via0 = 0;          // the via row in row 0
};

// Vertical frame (absolute y for row 0; row 1 mirrors about the VDD rail).
struct Frame {
  Coord height = 0, mid = 0;       // slice pitch and VDD rail centre
  Coord n_top = 0;                 // NMOS active top (channel side)
  Coord p_bot = 0;                 // PMOS active bottom (channel side)
  Coord p_top_max_hv = 0, p_top_max_lv = 0;
  Coord n_bot_min = 0;
  Coord nwell_y0 = 0;              // NWell band bottom edge in row 0 (band spans to mirror)
  Coord n_pad_y = 0, p_pad_y = 0;  // gate pad centres in the channel
  Coord tap_half = 0;              // half height of rail taps
  Coord pad_poly = 0, pad_m1 = 0;  // pad sizes
  Coord bar_w = 0;                 // Metal1 width over contact columns
  Coord bar_min_len = 0;           // M1.d at bar_w
  Coord m2_w = 0, m3_w = 0;        // Metal2 column / strap and Metal3 track widths (Via1, Via2 enclosed)
  Coord pad_pitch = 0;             // least x distance of two gate pads in one lane
  Coord col_margin = 0;            // least distance of a column or pad centre from the x edges
  Coord via_half = 0, via_end = 0; // half Via1/Via2 size and metal endcap beyond it
  Coord via_in = 0;                // active edge to the Via1 centre on a contact bar
  Coord m2_min_len = 0, m3_min_len = 0;
  Coord m3_span_min = 0;           // least first-to-last Via2 span of a net's Metal3 (M3.d)
  Coord pin_len = 0;
  std::vector<Coord> signal_tracks;  // candidate Metal3 signal track centres
};

// The NWells, left to right: the core well (VDD, under the VDD rail, from the left edge)
// and, when a PMOS body is VDDH, the 3.3 V well (to hv_nwell_edge from the right edge).
inline const char* kCoreWell = "VDD";
inline const char* kIoWell = "VDDH";

struct SlicePlan {
  std::string cell;
  SliceTemplate tmpl;
  Frame frame;
  std::vector<Device> devices;  // the schematic's devices as drawn (fingers after folding)
  std::vector<Strip> strips;
  std::vector<Terminal> terminals;
  std::vector<Strap> straps;
  std::vector<std::string> signal_nets;  // nets routed on in-slice Metal3 tracks
  std::vector<std::string> pins;         // signal pins on Metal2, recipe order
  std::map<std::string, std::string> pin_domain;  // pin -> VDD or VDDH (its side of the slice)
  bool io_well = false;                  // a VDDH NWell (some PMOS body is VDDH)
  bool thick_oxide = false;              // some device is hv: ThickGateOx from tgo_x to the right edge
  int max_sites = 40;                    // recipe hint: the widest slice to try
  Coord width_bound = 0;                 // a lower bound of the width (width_lower_bound)
  int bound_sites = 1;                   // width_bound in whole sites
};

// The solver's answer: everything the builder needs beyond the plan.
struct Placement {
  int sites = 0;
  Coord width = 0;
  std::vector<Coord> strip_x;
  std::vector<bool> strip_flip;
  std::vector<int> strip_lane;  // the placer chooses the row of each strip
  Coord tgo_x = 0;       // ThickGateOx left edge (lv devices left of it, hv right)
  Coord lv_nwell_x1 = 0; // 1.2 V NWell right edge
  Coord hv_nwell_x0 = 0; // 3.3 V NWell left edge
  std::map<std::string, Coord> track_y;  // signal net -> Metal3 track centre
  std::map<std::string, std::pair<Coord, Coord>> track_span;  // signal net -> x of its first and last Via2
  std::map<std::string, Coord> pin_x;    // pin -> Metal2 pin column centre
  std::vector<Coord> terminal_x;         // riser centre of each plan terminal, absolute
  Coord m2_length = 0;                   // objective 2, as the solver computed it
  double solver_dtime = 0;               // CP-SAT deterministic time the solve used (a count of work, not seconds)
};

// How far a PMOS strip's pSD reaches beyond its Activ: the PFET gate enclosure, pSD.i1 in
// ThickGateOx, pSD.i otherwise (planner, placer and builder all draw it so).
inline Coord psd_enclosure(const Strip& s, const Rules& r) { return s.hv ? r.nm("pSD.i1") : r.nm("pSD.i"); }

// y in the slice of a row-0 y, for a strip in `lane`.
inline Coord lane_y(const Frame& f, int lane, Coord y0) { return lane_row(lane) == 1 ? f.height - y0 : y0; }

// The lane of the same device type in the other row.
inline int lane_in_row(int lane, int row) {
  const bool p = lane_is_p(lane);
  return row == 0 ? (p ? kRow0P : kRow0N) : (p ? kRow1P : kRow1N);
}

// Absolute x of a strip-relative x for a given strip position and flip, and back.
inline Coord strip_abs_x(const Strip& s, Coord rel, Coord strip_x, bool flip) { return strip_x + (flip ? s.length - rel : rel); }
inline Coord strip_rel_x(const Strip& s, Coord abs, Coord strip_x, bool flip) { return flip ? s.length - (abs - strip_x) : abs - strip_x; }

// Row-0 y of the Via1 on a contact bar: signals leave at the channel end of the active,
// VDDH at the rail end, but never so low that the bar would reach into the channel
// (f.via_in from the active edge to the via centre). The bar lies on the
// contacted diffusion, which in a dog-bone strip is the ear (diff_w high), not the finger.
// A strip with vddh_at_rail has its VDDH vias at the highest row a PMOS bar may reach:
// p_top_max_hv (the bar's end M1.b from the VDD rail) less via_in.
inline Coord bar_via_y(const Frame& f, const Strip& s, const std::string& net) {
  const Coord via_in = f.via_in;
  const bool p = lane_is_p(s.lane);
  const Coord y0 = p ? f.p_bot : f.n_top - s.diff_w, y1 = p ? f.p_bot + s.diff_w : f.n_top;
  if (!p) return y1 - via_in;
  if (net == "VDDH") return s.vddh_at_rail ? std::max(f.p_top_max_hv - via_in, y0 + via_in) : std::max(y1 - via_in, y0 + via_in);
  return y0 + via_in;
}

// The plan of any cell from its checked schematic and recipe: device classes from the kit
// model names (n/p, lv/hv), one NWell per PMOS body net, wide fingers folded to fit their
// lane, diffusion shared along Euler chains (euler_chains), each lane region's chains cut
// where that packs its two rows tightest, an ntap per NWell and ptaps under the VSS rails.
// Throws BS-26x naming the device, or the recipe key, when a device fits no lane or the
// cell cannot fit within the recipe's max_sites.
SlicePlan plan_slice(const Subckt& sc, const Recipe& recipe, const SliceTemplate& t, const Rules& r, const KitModels& models);

}  // namespace bs
