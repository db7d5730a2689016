#include "cell/slice_builder.h"

#include <algorithm>
#include <map>

namespace bs {
namespace {

// Contacts centred in [y0,y1): as many as fit at Cnt.a + Cnt.b pitch inside Cnt.c.
std::vector<Coord> contact_rows(Coord y0, Coord y1, const Rules& r) {
  const Coord a = r.nm("Cnt.a"), b = r.nm("Cnt.b"), c = r.nm("Cnt.c");
  Coord room = y1 - y0 - 2 * c;
  int n = static_cast<int>(std::max<Coord>(1, (room + b) / (a + b)));
  Coord span = n * a + (n - 1) * b;
  Coord first = y0 + (y1 - y0 - span) / 2 + a / 2;
  std::vector<Coord> out;
  for (int i = 0; i < n; ++i) out.push_back(first + i * (a + b));
  return out;
}

// Contacts along a horizontal tap [x0,x1) at pitch Cnt.a + Cnt.b, each Cnt.b/2 inside the
// ends (so a neighbour's tap contacts keep Cnt.b across an abutment), on a grid anchored
// at `anchor`: the VSS rail taps of slices stacked in a column are one shape, and their
// contacts must coincide where the taps overlap. The column is right-aligned (its 3.3 V
// side faces out), so the rail taps take the right edge as the anchor.
std::vector<Coord> contact_cols(Coord x0, Coord x1, const Rules& r, Coord anchor) {
  const Coord a = r.nm("Cnt.a"), b = r.nm("Cnt.b"), c = std::max(r.nm("Cnt.c"), r.nm("Cnt.b") / 2);
  const Coord pitch = a + b, first = anchor - c - a / 2;  // grid: first - k * pitch
  std::vector<Coord> out;
  const Coord k_min = (first - (x1 - c - a / 2) + pitch - 1) / pitch;  // x <= x1 - c - a/2
  for (Coord x = first - std::max<Coord>(0, k_min) * pitch; x - a / 2 - c >= x0; x -= pitch) out.push_back(x);
  std::reverse(out.begin(), out.end());
  return out;
}

struct Painter {
  Cell& cell;
  const Frame& f;
  // Row-0 box of a strip-local drawing into absolute coordinates.
  Box place(const Box& local, const Strip& s, Coord sx, bool flip) const {
    Box b = local;
    if (flip) b = Box{s.length - local.x1, local.y0, s.length - local.x0, local.y1};
    b.x0 += sx;
    b.x1 += sx;
    if (lane_row(s.lane) == 1) b = box_mirror_y(b, f.mid);
    return b;
  }
};

}  // namespace

Cell build_slice(const SlicePlan& plan, const Placement& pl, const Rules& r) {
  const Frame& f = plan.frame;
  const SliceTemplate& t = plan.tmpl;
  Cell cell;
  cell.name = plan.cell;
  const Coord W = pl.width, H = f.height;
  cell.boundary = Box{0, 0, W, H};
  Painter pt{cell, f};
  const Coord a = r.nm("Cnt.a");
  const Coord ve = f.via_half + f.via_end;

  // The solver's pad centres, by (strip, pad).
  std::map<std::pair<size_t, int>, Coord> pad_x;
  for (size_t k = 0; k < plan.terminals.size(); ++k)
    if (plan.terminals[k].gate) pad_x[{static_cast<size_t>(plan.terminals[k].strip), plan.terminals[k].pad}] = pl.terminal_x[k];

  // Strips, in the rows the placer chose.
  std::vector<Strip> strips = plan.strips;
  for (size_t si = 0; si < strips.size(); ++si) strips[si].lane = pl.strip_lane[si];
  for (size_t si = 0; si < strips.size(); ++si) {
    const Strip& s = strips[si];
    const Coord sx = pl.strip_x[si];
    const bool flip = pl.strip_flip[si];
    const bool p_lane = lane_is_p(s.lane);
    const Coord ay0 = p_lane ? f.p_bot : f.n_top - s.w;
    const Coord ay1 = p_lane ? f.p_bot + s.w : f.n_top;
    // Contacted diffusions span diff_w from the channel side: the finger itself, or the
    // dog-bone ear that widens toward the rail.
    const Coord dy0 = p_lane ? f.p_bot : f.n_top - s.diff_w;
    const Coord dy1 = p_lane ? f.p_bot + s.diff_w : f.n_top;
    auto put = [&](Layer l, Box b, const std::string& net = "") { cell.add(l, pt.place(b, s, sx, flip), net); };
    put(lay::Activ, Box{0, ay0, s.length, ay1}, s.tap ? s.well : "");
    for (const DiffRegion& d : s.diffs) put(lay::Activ, Box{d.ear_x0, dy0, d.ear_x1, dy1});
    if (s.pmos) {
      // pSD.i1/pSD.i: enclosure of the PFET gate; the ears get the same, more than pSD.c.
      // The core cells' pSD reaches up to core_psd_reach over our left edge, each cell by its
      // own amount but always some (the kit's cells overlap theirs so): a pSD that would end
      // closer than pSD.b to that reach runs on to the edge, to overlap whatever is there.
      const Coord e = psd_enclosure(s, r);
      Box b = pt.place(Box{-e, ay0 - e, s.length + e, s.psd_to_mid ? f.mid : dy1 + e}, s, sx, flip);
      if (b.x0 < t.core_psd_reach + r.nm("pSD.b")) b.x0 = std::min<Coord>(b.x0, 0);
      cell.add(lay::pSD, b);
    }
    // Gate fingers up to the pad row; each device's fingers joined there by a poly strap
    // that reaches its one pad (the solver chose the pad's x).
    const Coord pad_y = p_lane ? f.p_pad_y : f.n_pad_y;
    for (const GateFinger& g : s.gates) {
      Box finger = p_lane ? Box{g.x - g.l / 2, pad_y, g.x - g.l / 2 + g.l, ay1 + r.nm("Gat.c")}  // Gat.c endcap
                          : Box{g.x - g.l / 2, ay0 - r.nm("Gat.c"), g.x - g.l / 2 + g.l, pad_y};
      put(lay::GatPoly, finger, g.net);
    }
    for (size_t k = 0; k < s.pads.size(); ++k) {
      const GatePad& gp = s.pads[k];
      const Coord px = strip_rel_x(s, pad_x.at({si, static_cast<int>(k)}), sx, flip);
      const Coord hp = f.pad_poly / 2;
      put(lay::GatPoly, Box{std::min(px - hp, gp.x0), pad_y - hp, std::max(px + hp, gp.x1), pad_y + hp}, gp.net);
      put(lay::Cont, box_centred(px, pad_y, a, a), gp.net);
      put(lay::Metal1, box_centred(px, pad_y, f.pad_m1, f.pad_m1), gp.net);
    }
    for (const DiffRegion& d : s.diffs) {
      if (!d.contacted) continue;
      const Coord cx = d.cx;
      std::vector<Coord> rows = contact_rows(dy0, dy1, r);
      for (Coord cy : rows) put(lay::Cont, box_centred(cx, cy, a, a), d.net);
      Box bar{cx - f.bar_w / 2, rows.front() - a / 2 - r.nm("M1.c1"), cx - f.bar_w / 2 + f.bar_w, rows.back() + a / 2 + r.nm("M1.c1")};
      // The Via1 sits at the bar's end: channel end for signals, rail end for VDDH.
      if (d.net != "VSS" && d.net != "VDD") {
        Coord vy = bar_via_y(f, s, d.net);
        bar.y0 = std::min(bar.y0, vy - ve);
        bar.y1 = std::max(bar.y1, vy + ve);
      }
      if (d.net == "VSS") bar.y0 = 0;       // down to the VSS rail (row 1 mirrors to the top rail)
      if (d.net == "VDD") bar.y1 = f.mid;   // up to the VDD rail
      // M1.d: short bars grow away from the channel (down for NMOS, up for PMOS), but no
      // nearer the rail than M1.b; the rest toward the channel, no further than a signal
      // bar's channel end (the pads keep M1.b from that).
      if (bar.height() < f.bar_min_len) {
        const Coord overhang = r.nm("Cnt.c") - r.nm("M1.c1");
        if (p_lane) {
          bar.y1 = std::min(bar.y0 + f.bar_min_len, f.mid - t.rail_width / 2 - r.nm("M1.b"));
          bar.y0 = std::max(std::min(bar.y0, bar.y1 - f.bar_min_len), f.p_bot + overhang);
        } else {
          bar.y0 = std::max(bar.y1 - f.bar_min_len, t.rail_width / 2 + r.nm("M1.b"));
          bar.y1 = std::min(std::max(bar.y1, bar.y0 + f.bar_min_len), f.n_top - overhang);
        }
      }
      put(lay::Metal1, bar, d.net);
    }
  }

  // Via1s, straps, risers, pins, tracks.
  auto column = [&](const std::string& net, Coord cx, Coord y_a, Coord y_b) {
    const Coord lo = std::min(y_a, y_b) - ve, hi = std::max(std::max(y_a, y_b) + ve, lo + f.m2_min_len);  // M2.d, as the placer
    cell.add(lay::Metal2, Box{cx - f.m2_w / 2, lo, cx - f.m2_w / 2 + f.m2_w, hi}, net);
  };
  const Coord v1 = r.nm("V1.a"), v2 = r.nm("V2.a");
  // A Via1 on every contacted signal or VDDH diffusion.
  for (size_t si = 0; si < strips.size(); ++si) {
    const Strip& s = strips[si];
    for (const DiffRegion& d : s.diffs) {
      if (!d.contacted || d.net == "VSS" || d.net == "VDD") continue;
      const Coord cx = strip_abs_x(s, d.cx, pl.strip_x[si], pl.strip_flip[si]);
      cell.add(lay::Via1, box_centred(cx, lane_y(f, s.lane, bar_via_y(f, s, d.net)), v1, v1), d.net);
    }
  }
  for (const Strap& st : plan.straps) {
    const Strip& s = strips[st.strip];
    const Coord x0 = strip_abs_x(s, st.via_x.front(), pl.strip_x[st.strip], pl.strip_flip[st.strip]);
    const Coord x1 = strip_abs_x(s, st.via_x.back(), pl.strip_x[st.strip], pl.strip_flip[st.strip]);
    const Coord y = lane_y(f, s.lane, st.y_via0);
    cell.add(lay::Metal2, Box{std::min(x0, x1) - ve, y - f.m2_w / 2, std::max(x0, x1) + ve, y - f.m2_w / 2 + f.m2_w}, st.net);
  }
  for (size_t k = 0; k < plan.terminals.size(); ++k) {
    const Terminal& tm = plan.terminals[k];
    const Strip& s = strips[tm.strip];
    const Coord y_via = lane_y(f, s.lane, tm.y_via0);
    const Coord cx = pl.terminal_x[k];
    const Coord ty = tm.net == "VDDH" ? t.vddh_y : pl.track_y.at(tm.net);
    if (tm.gate) cell.add(lay::Via1, box_centred(cx, y_via, v1, v1), tm.net);
    column(tm.net, cx, y_via, ty);
    cell.add(lay::Via2, box_centred(cx, ty, v2, v2), tm.net);
  }
  for (auto& p : plan.pins) {
    const Coord cx = pl.pin_x.at(p), ty = pl.track_y.at(p);
    Box pin{cx - f.m2_w / 2, ty - f.pin_len / 2, cx - f.m2_w / 2 + f.m2_w, ty + f.pin_len / 2};
    cell.add(lay::Metal2, pin, p);
    cell.add(lay::Metal2Pin, pin, p);
    cell.labels.push_back(Label{lay::Metal2Text, Point{cx, ty}, p});
    cell.add(lay::Via2, box_centred(cx, ty, v2, v2), p);
  }
  for (auto& [net, span] : pl.track_span) {
    const Coord ty = pl.track_y.at(net);
    cell.add(lay::Metal3, Box{span.first - ve, ty - f.m3_w / 2, span.second + ve, ty - f.m3_w / 2 + f.m3_w}, net);
  }

  // Rails, VDDH track, taps, wells, ThickGateOx, boundary.
  const Coord rh = t.rail_width / 2;
  for (Coord y : {Coord(0), H}) {
    Box rail{0, y - rh, W, y + rh};
    cell.add(lay::Metal1, rail, "VSS");
    cell.add(lay::Metal1Pin, rail, "VSS");
  }
  {
    Box rail{0, f.mid - rh, W, f.mid + rh};
    cell.add(lay::Metal1, rail, "VDD");
    cell.add(lay::Metal1Pin, rail, "VDD");
    cell.labels.push_back(Label{lay::Metal1Text, Point{W / 2, f.mid}, "VDD"});
    cell.labels.push_back(Label{lay::Metal1Text, Point{W / 2, 0}, "VSS"});
    cell.labels.push_back(Label{lay::Metal1Text, Point{W / 2, H}, "VSS"});
    Box vddh{0, t.vddh_y - t.vddh_width / 2, W, t.vddh_y - t.vddh_width / 2 + t.vddh_width};
    cell.add(lay::Metal3, vddh, "VDDH");
    cell.add(lay::Metal3Pin, vddh, "VDDH");
    cell.labels.push_back(Label{lay::Metal3Text, Point{W / 2, t.vddh_y}, "VDDH"});
  }
  // Substrate ties (ptap) under both VSS rails: thin-oxide from the left edge to TGO.b before
  // the ThickGateOx, and in the ThickGateOx from TGO.a inside its left edge to TGO.a before
  // the right edge, so that no NMOS stands farther than LU.b from a tie however wide the slice.
  const Coord ptap_x1 = std::min(pl.tgo_x - r.nm("TGO.b"), W);
  std::vector<std::pair<Coord, Coord>> ptaps{{0, ptap_x1}};
  if (plan.thick_oxide && !contact_cols(pl.tgo_x + r.nm("TGO.a"), W - r.nm("TGO.a"), r, W).empty())
    ptaps.push_back({pl.tgo_x + r.nm("TGO.a"), W - r.nm("TGO.a")});
  for (Coord y : {Coord(0), H})
    for (auto [x0, x1] : ptaps) {
      cell.add(lay::Activ, Box{x0, y - f.tap_half, x1, y + f.tap_half}, "VSS");
      const Coord e = r.nm("pSD.c1");
      cell.add(lay::pSD, Box{x0 - e, y - f.tap_half - e, x1 + e, y + f.tap_half + e});
      for (Coord cx : contact_cols(x0, x1, r, W)) cell.add(lay::Cont, box_centred(cx, y, a, a), "VSS");
    }
  // NW.e: the ntap keeps its enclosure on both sides, the core NWell starting at x = 0; it is
  // thin-oxide Activ, so it also ends TGO.b before the ThickGateOx.
  const Coord ntap_x0 = r.nm("NW.e"), ntap_x1 = std::min(pl.lv_nwell_x1 - r.nm("NW.e"), ptap_x1);
  cell.add(lay::Activ, Box{ntap_x0, f.mid - f.tap_half, ntap_x1, f.mid + f.tap_half}, kCoreWell);
  for (Coord cx : contact_cols(ntap_x0, ntap_x1, r, ntap_x1)) cell.add(lay::Cont, box_centred(cx, f.mid, a, a), kCoreWell);
  cell.add(lay::NWell, Box{0, f.nwell_y0, pl.lv_nwell_x1, H - f.nwell_y0}, kCoreWell);
  if (plan.io_well) cell.add(lay::NWell, Box{pl.hv_nwell_x0, f.nwell_y0, W - t.hv_nwell_edge, H - f.nwell_y0}, kIoWell);
  if (plan.thick_oxide) cell.add(lay::ThickGateOx, Box{pl.tgo_x, 0, W, H});
  cell.add(lay::prBoundary, Box{0, 0, W, H});
  return cell;
}

}  // namespace bs
