// The plan of a slice from its schematic and recipe: lanes, folded fingers, shared
// diffusions, wells and taps, terminals, and the vertical frame.
#include "cell/slice_plan.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include "cell/chains.h"
#include "core/error.h"
#include "core/format.h"

namespace bs {
namespace {

Coord round_up(Coord v, Coord grid) { return (v + grid - 1) / grid * grid; }

std::string um3(Coord nm) { return fmt("%.3f", um(nm)); }

std::string at(const Subckt& sc, const Device& d) { return sc.path + ":" + std::to_string(d.line) + ": " + d.name; }

// Frame from the template and the rules; wn_max is the widest NMOS finger (lane height).
Frame make_frame(const SliceTemplate& t, const Rules& r, Coord wn_max) {
  Frame f;
  f.height = t.pitch;
  f.mid = t.pitch / 2;
  f.tap_half = (r.nm("Cnt.a") + 2 * r.nm("Cnt.c")) / 2;
  // pSD over the rail ptap (pSD.c1), then pSD.j1 to the NMOS gates above it.
  f.n_bot_min = f.tap_half + r.nm("pSD.c1") + r.nm("pSD.j1");
  f.n_top = f.n_bot_min + wn_max;
  f.nwell_y0 = f.n_top + r.nm("NW.d1");   // NW.d1: NWell to N+Activ in ThickGateOx
  f.p_bot = f.nwell_y0 + r.nm("NW.c1");   // NW.c1: NWell enclosure of P+Activ in ThickGateOx
  const Coord bar_overhang = r.nm("Cnt.c") - r.nm("M1.c1");  // bar ends this far inside the active
  // Contact bars of the PMOS must keep M1.b from the VDD rail.
  f.p_top_max_hv = f.mid - t.rail_width / 2 - r.nm("M1.b") + bar_overhang;
  // lv PMOS: its pSD (pSD.i) keeps pSD.d1 from the ntap under the VDD rail.
  f.p_top_max_lv = std::min(f.p_top_max_hv, f.mid - f.tap_half - r.nm("pSD.d1") - r.nm("pSD.i"));
  f.bar_w = round_up(std::max(r.nm("Cnt.a") + 2 * r.nm("M1.c"), r.nm("V1.a") + 2 * r.nm("V1.c")), 10);
  f.bar_min_len = round_up(r.area_nm2("M1.d") / f.bar_w + 1, 10);
  f.pad_poly = r.nm("Cnt.a") + 2 * r.nm("Cnt.d");
  const Coord m1_area_side = static_cast<Coord>(std::ceil(std::sqrt(static_cast<double>(r.area_nm2("M1.d")))));
  f.pad_m1 = round_up(std::max({r.nm("Cnt.a") + 2 * r.nm("M1.c1"), r.nm("V1.a") + 2 * r.nm("V1.c1"), m1_area_side + 1}), 10);
  // Gate pads sit in the channel, M1.b from the contact bars of their own lane.
  f.n_pad_y = f.n_top - bar_overhang + r.nm("M1.b") + f.pad_m1 / 2;
  f.p_pad_y = f.p_bot + bar_overhang - r.nm("M1.b") - f.pad_m1 / 2;
  if (f.n_pad_y - r.nm("Cnt.a") / 2 - f.n_top < r.nm("Cnt.e"))
    f.n_pad_y = f.n_top + r.nm("Cnt.e") + r.nm("Cnt.a") / 2;  // Cnt.e: Cont on GatPoly to Activ
  if (f.p_bot - (f.p_pad_y + r.nm("Cnt.a") / 2) < r.nm("Cnt.e")) f.p_pad_y = f.p_bot - r.nm("Cnt.e") - r.nm("Cnt.a") / 2;
  const Coord pad_gap = (f.p_pad_y - f.pad_m1 / 2) - (f.n_pad_y + f.pad_m1 / 2);
  if (pad_gap < std::max(r.nm("M1.b"), r.nm("Gat.b")))
    throw Error(260, "NMOS fingers of " + um3(wn_max) + " um leave no room for the gate pads of a row (M1.b, Gat.b)");
  const Coord m2_w = std::max(r.nm("M2.a"), r.nm("V1.a") + 2 * r.nm("M2.c"));
  f.m2_w = m2_w;
  f.pad_pitch = std::max(f.pad_poly + r.nm("Gat.b"), f.pad_m1 + r.nm("M1.b"));
  f.via_half = r.nm("V1.a") / 2;
  f.via_end = std::max({r.nm("V1.c1"), r.nm("V2.c1")});
  f.via_in = (r.nm("Cnt.c") - r.nm("M1.c1")) + f.via_end + f.via_half;  // the bar ends this far inside the active
  f.col_margin = std::max({m2_w / 2 + r.nm("M2.b") / 2, f.via_half + f.via_end + r.nm("M3.b") / 2,
                           f.pad_m1 / 2 + r.nm("M1.b") / 2, f.pad_poly / 2 + r.nm("Gat.b") / 2});
  f.col_margin = round_up(f.col_margin, 10);
  f.m2_min_len = round_up(r.area_nm2("M2.d") / m2_w + 1, 10);
  f.m3_min_len = round_up(r.area_nm2("M3.d") / m2_w + 1, 10);
  f.m3_span_min = std::max<Coord>(0, f.m3_min_len - 2 * (f.via_half + f.via_end));
  f.pin_len = 3 * t.signal_pitch;
  const Coord m3_w = std::max(r.nm("M3.a"), r.nm("V2.a") + 2 * r.nm("M3.c"));
  f.m3_w = m3_w;
  for (Coord y = t.signal_pitch / 2; y + m3_w / 2 + r.nm("M3.b") / 2 <= t.pitch; y += t.signal_pitch) {
    if (std::llabs(y - t.vddh_y) < t.vddh_width / 2 + r.nm("M3.b") + m3_w / 2) continue;
    f.signal_tracks.push_back(y);
  }
  return f;
}

// Fewest fingers of at most `cap` nm each, at least `ng`, each a whole number of 5 nm grid
// steps (the finger is an Activ height); 0 when no such count exists.
int fold(const Device& d, Coord cap) {
  for (int n = std::max<Coord>(d.ng, (d.w + cap - 1) / cap); d.w / n >= 5; ++n)
    if (d.w % n == 0 && (d.w / n) % 5 == 0) return n;
  return 0;
}

// Diffusion and gate nets of a chain, left to right.
void chain_nets(const Chain& ch, std::vector<std::string>& dnets, std::vector<const Device*>& gates) {
  for (const Oriented& o : ch) {
    const std::string a = o.first(), b = o.flipped ? o.dev->d : o.dev->s;
    if (dnets.empty()) dnets.push_back(a);
    for (int k = 0; k < o.dev->ng; ++k) {
      gates.push_back(o.dev);
      dnets.push_back(k % 2 == 0 ? b : a);
    }
  }
}

// What decides whether a diffusion gets a contact: a shared diffusion needs none only when
// it is the inner node of a series stack, a net on no port, rail or gate that has no other
// diffusion region in the cell.
struct Contacts {
  std::set<std::string> wired;          // ports, supplies, gate nets
  std::map<std::string, int> regions;   // diffusion regions per net over all chains
  bool needs(const std::string& net, bool end) const {
    auto it = regions.find(net);
    return end || wired.count(net) || it == regions.end() || it->second != 1;
  }
};

// A strip from one chain, in the lane of its type (row 0; the placer chooses the row).
Strip make_strip(const Chain& ch, const Rules& r, const Contacts& contacts, bool pmos, bool hv, const std::string& well) {
  Strip s;
  s.lane = pmos ? kRow0P : kRow0N;
  s.pmos = pmos;
  s.hv = hv;
  s.well = well;
  s.w = ch.front().dev->w / ch.front().dev->ng;
  const Coord contact_act = r.nm("Cnt.a") + 2 * r.nm("Cnt.c");
  s.diff_w = std::max(s.w, contact_act);
  for (const Oriented& o : ch) {
    s.name += (s.name.empty() ? "" : "_") + o.dev->name;
    s.devices.push_back(o.dev->name);
  }
  std::vector<std::string> dnets;
  std::vector<const Device*> gates;
  chain_nets(ch, dnets, gates);
  // Contact centre to the gate edge: Cnt.f; in a dog-bone the contact sits Cnt.c inside its
  // ear and the ear Gat.d clear of the gate finger (its end cap runs beside the ear).
  const bool dog_bone = s.diff_w > s.w;
  const Coord to_gate = dog_bone ? std::max(r.nm("Cnt.f"), r.nm("Gat.d") + r.nm("Cnt.c")) : r.nm("Cnt.f");
  const Coord cnt_end = r.nm("Cnt.c") + r.nm("Cnt.a") + to_gate;  // end diffusion (Cnt.c to the end)
  const Coord cnt_mid = 2 * to_gate + r.nm("Cnt.a");               // shared, contacted
  const Coord bare_mid = hv ? r.nm("Gat.b1") : r.nm("Gat.b");      // shared, no contact
  const Coord gate_side = to_gate + r.nm("Cnt.a") / 2;
  Coord x = 0;
  for (size_t k = 0; k < dnets.size(); ++k) {
    DiffRegion d;
    d.net = dnets[k];
    const bool end = k == 0 || k + 1 == dnets.size();
    d.contacted = contacts.needs(d.net, end);
    d.x0 = x;
    d.x1 = x + (end ? cnt_end : (d.contacted ? cnt_mid : bare_mid));
    d.cx = dnets.size() == 1 ? (d.x0 + d.x1) / 2 : k == 0 ? d.x1 - gate_side : k + 1 == dnets.size() ? d.x0 + gate_side : (d.x0 + d.x1) / 2;
    if (dog_bone && d.contacted) {
      // Gat.d: the ear keeps its distance from the gate finger on each side that has one.
      d.ear_x0 = k == 0 ? d.x0 : d.x0 + r.nm("Gat.d");
      d.ear_x1 = k + 1 == dnets.size() ? d.x1 : d.x1 - r.nm("Gat.d");
    }
    x = d.x1;
    s.diffs.push_back(d);
    if (k < gates.size()) {
      GateFinger g;
      g.device = gates[k]->name;
      g.net = gates[k]->g;
      g.l = gates[k]->l;
      g.x = x + g.l / 2;
      x += g.l;
      s.gates.push_back(g);
    }
  }
  s.length = x;
  return s;
}

// Gate pads: one per device, its fingers joined by a poly strap along the pad row. Sets
// each pad's strap and centre range: the pad's poly keeps Gat.b from the other devices'
// fingers, pad and poly stay inside the strip's x extent, and pads of neighbouring devices
// can keep pad_pitch (checked greedily left to right, as the solver will place them).
// Returns why the pads do not fit, or "".
std::string fit_pads(Strip& s, const Frame& f, const Rules& r) {
  s.pads.clear();
  const Coord hp = f.pad_poly / 2, half = std::max(hp, f.pad_m1 / 2);
  auto left = [](const GateFinger& g) { return g.x - g.l / 2; };
  auto right = [](const GateFinger& g) { return g.x - g.l / 2 + g.l; };
  for (size_t k = 0; k < s.gates.size();) {
    size_t e = k;
    while (e + 1 < s.gates.size() && s.gates[e + 1].device == s.gates[k].device) ++e;
    GatePad p;
    p.device = s.gates[k].device;
    p.net = s.gates[k].net;
    p.x0 = left(s.gates[k]);
    p.x1 = right(s.gates[e]);
    p.lo = half;
    p.hi = s.length - half;
    if (k > 0) p.lo = std::max(p.lo, right(s.gates[k - 1]) + r.nm("Gat.b") + hp);
    if (e + 1 < s.gates.size()) p.hi = std::min(p.hi, left(s.gates[e + 1]) - r.nm("Gat.b") - hp);
    p.lo = round_up(p.lo, 5);
    p.hi = p.hi / 5 * 5;
    if (p.lo > p.hi) return "the gate pad of " + p.device + " has no room between its neighbours' fingers (Gat.b)";
    s.pads.push_back(p);
    k = e + 1;
  }
  Coord at = 0;
  for (size_t k = 0; k < s.pads.size(); ++k) {
    at = k == 0 ? s.pads[k].lo : std::max(s.pads[k].lo, at + f.pad_pitch);
    if (at > s.pads[k].hi)
      return "the gate pads of " + s.pads[k - 1].device + " and " + s.pads[k].device + " cannot keep pad_pitch (M1.b, Gat.b)";
  }
  return "";
}

// Least width of the busier of two rows holding `lengths` (each strip Act.b from the next):
// every split into two rows for up to 16 strips; beyond, a bound no split can beat (the
// longest strip, or half of all strips and the gaps between them), so it stays a lower bound.
Coord two_row_span(std::vector<Coord> lengths, Coord space) {
  std::sort(lengths.rbegin(), lengths.rend());
  auto row = [&](Coord sum, int n) { return n ? sum + (n - 1) * space : 0; };
  if (lengths.size() > 16) {
    Coord total = 0;
    for (Coord l : lengths) total += l;
    return std::max(lengths.front(), (total + static_cast<Coord>(lengths.size() - 2) * space + 1) / 2);
  }
  Coord best = -1;
  const unsigned n = static_cast<unsigned>(lengths.size());
  for (unsigned mask = 0; mask < (1u << n) / 2 + (n == 0); ++mask) {
    Coord a = 0, b = 0;
    int na = 0, nb = 0;
    for (unsigned k = 0; k < n; ++k) (mask >> k & 1u ? (a += lengths[k], ++na) : (b += lengths[k], ++nb));
    const Coord span = std::max(row(a, na), row(b, nb));
    if (best < 0 || span < best) best = span;
  }
  return std::max<Coord>(best, 0);
}

// A lane region: the chains that share one stretch of lane (type, oxide, well): the planner's
// own, which cut_region may cut, and the recipe's hinted ones, which stay whole.
struct Region {
  bool pmos = false, hv = false;
  std::string well;
  std::vector<Chain> chains, hinted;
};

// Cut the region's chains where that packs its two rows tightest, among the cuts whose strips
// fit their gate pads (fit_pads): least span of the busier row, then fewest Metal2 columns
// (signal and VDDH contacts), then fewest strips; only at shared diffusions that have a
// contact anyway. Up to 12 cut points every cut set is tried; beyond, a greedy descent from
// every cut made: the cut whose undoing scores best is undone while that scores no worse.
// `fixed` are the lengths of the region's other strips (hinted ones, the ntap).
std::vector<Chain> cut_region(const Region& g, const Frame& f, const Rules& r, const Contacts& contacts, const std::vector<Coord>& fixed) {
  struct Cut {
    size_t chain, at;  // cut before item `at` of chain `chain`
  };
  std::vector<Cut> cuts;
  for (size_t c = 0; c < g.chains.size(); ++c)
    for (size_t k = 1; k < g.chains[c].size(); ++k)
      if (contacts.needs(g.chains[c][k].first(), false)) cuts.push_back(Cut{c, k});
  using Score = std::tuple<Coord, size_t, size_t>;
  auto pieces_of = [&](const std::vector<bool>& on) {
    std::vector<Chain> pieces;
    for (size_t c = 0; c < g.chains.size(); ++c) {
      Chain piece;
      for (size_t k = 0; k < g.chains[c].size(); ++k) {
        bool cut = false;
        for (size_t j = 0; j < cuts.size(); ++j) cut |= on[j] && cuts[j].chain == c && cuts[j].at == k;
        if (cut) pieces.push_back(piece), piece.clear();
        piece.push_back(g.chains[c][k]);
      }
      pieces.push_back(piece);
    }
    return pieces;
  };
  // The score of a cut set; span -1 when a strip does not fit its gate pads.
  auto score_of = [&](const std::vector<Chain>& pieces) -> Score {
    std::vector<Coord> lengths;
    size_t columns = 0;
    for (const Chain& p : pieces) {
      Strip s = make_strip(p, r, contacts, g.pmos, g.hv, g.well);
      if (!fit_pads(s, f, r).empty()) return Score{-1, 0, 0};
      lengths.push_back(s.length);
      for (const DiffRegion& d : s.diffs) columns += d.contacted && d.net != "VSS" && d.net != "VDD";
    }
    lengths.insert(lengths.end(), fixed.begin(), fixed.end());
    return Score{two_row_span(lengths, r.nm("Act.b")), columns, pieces.size()};
  };
  auto better = [](const Score& a, const Score& b) { return std::get<0>(a) >= 0 && (std::get<0>(b) < 0 || a < b); };
  std::vector<Chain> best = g.chains;  // kept when no cut set fits its gate pads
  Score best_score{-1, 0, 0};
  if (cuts.size() <= 12) {
    for (unsigned mask = 0; mask < (1u << cuts.size()); ++mask) {
      std::vector<bool> on(cuts.size());
      for (size_t j = 0; j < cuts.size(); ++j) on[j] = mask >> j & 1u;
      std::vector<Chain> pieces = pieces_of(on);
      const Score sc = score_of(pieces);
      if (better(sc, best_score)) best_score = sc, best = pieces;
    }
    return best;
  }
  std::vector<bool> on(cuts.size(), true);
  best = pieces_of(on);
  best_score = score_of(best);
  for (;;) {
    size_t undo = cuts.size();
    Score undo_score{-1, 0, 0};
    for (size_t j = 0; j < cuts.size(); ++j) {
      if (!on[j]) continue;
      on[j] = false;
      const Score sc = score_of(pieces_of(on));
      on[j] = true;
      if (better(sc, undo_score)) undo_score = sc, undo = j;
    }
    if (undo == cuts.size() || better(best_score, undo_score)) break;
    on[undo] = false;
    best_score = undo_score;
    best = pieces_of(on);
  }
  return best;
}

// Straps of a strip: each signal net with two contacts or more gets one where its strap
// (via centres +- via_half + via_end in x, m2_w high on the via row) keeps M2.b from every
// other net's via landing (m2_w wide, via_half + via_end beyond the via in y) and from the
// straps taken before it; nets with more contacts are tried first. VDDH keeps its short
// columns to the VDDH track.
std::vector<Strap> plan_straps(const Strip& s, int si, const Frame& f, const Rules& r) {
  const Coord ve = f.via_half + f.via_end, gap = r.nm("M2.b");
  struct Landing {
    std::string net;
    Box box;
  };
  std::vector<Landing> landings;
  std::map<std::string, std::vector<Coord>> xs;
  for (const DiffRegion& d : s.diffs) {
    if (!d.contacted || d.net == "VSS" || d.net == "VDD") continue;
    const Coord vy = bar_via_y(f, s, d.net);
    landings.push_back(Landing{d.net, Box{d.cx - f.m2_w / 2, vy - ve, d.cx + f.m2_w / 2, vy + ve}});
    if (d.net != "VDDH") xs[d.net].push_back(d.cx);
  }
  std::vector<std::pair<std::string, std::vector<Coord>>> cand(xs.begin(), xs.end());
  std::stable_sort(cand.begin(), cand.end(), [](const auto& a, const auto& b) { return a.second.size() > b.second.size(); });
  auto apart = [&](const Box& a, const Box& b) {
    return a.x1 + gap <= b.x0 || b.x1 + gap <= a.x0 || a.y1 + gap <= b.y0 || b.y1 + gap <= a.y0;
  };
  std::vector<Strap> out;
  std::vector<Box> taken;
  for (auto& [net, x] : cand) {
    if (x.size() < 2) continue;
    std::sort(x.begin(), x.end());
    const Coord vy = bar_via_y(f, s, net);
    const Box band{x.front() - ve, vy - f.m2_w / 2, x.back() + ve, vy + f.m2_w / 2};
    bool ok = true;
    for (const Landing& l : landings) ok &= l.net == net || apart(band, l.box);
    for (const Box& t : taken) ok &= apart(band, t);
    if (!ok) continue;
    taken.push_back(band);
    out.push_back(Strap{si, net, x, vy});
  }
  return out;
}

// Whether a PMOS strip's VDDH vias go to the rail end of their bars (Strip::vddh_at_rail).
// A gate pad's Metal2 column cannot pass below a signal via column of its strip: the pad
// row lies too near the via row for M2.b between the two column ends, so the pad's column
// must keep M2.b in x from every lone (unstrapped) via column of another net; a strapped
// net's riser slides along its strap and is left to the solver. A VDDH column on a narrow
// Activ shares the signal row and blocks the same way. When some pad finds an x in its
// range clear of the signal columns but not of the VDDH ones, and the VDDH via at the rail
// end clears the pad's column end by M2.b, the strip's VDDH vias go there. Otherwise
// nothing changes (the up shifters' strips: every pad finds room).
bool vddh_to_rail(const Strip& s, int si, const std::vector<Strap>& straps, const Frame& f, const Rules& r) {
  if (!s.pmos) return false;
  const Coord m2b = r.nm("M2.b"), ve = f.via_half + f.via_end, clear = f.m2_w + m2b;
  const Coord pad_top = f.p_pad_y + ve;  // a pad column's end, when its track lies below the pad row
  Strip high = s;
  high.vddh_at_rail = true;
  const Coord low_y = bar_via_y(f, s, kIoWell), high_y = bar_via_y(f, high, kIoWell);
  if (low_y - ve - pad_top >= m2b || high_y - ve - pad_top < m2b) return false;
  struct Col {
    std::string net;
    Coord x;
  };
  std::vector<Col> cols;
  bool vddh = false;
  for (const DiffRegion& d : s.diffs) {
    if (!d.contacted || d.net == "VSS" || d.net == "VDD") continue;
    if (std::any_of(straps.begin(), straps.end(), [&](const Strap& st) { return st.strip == si && st.net == d.net; })) continue;
    cols.push_back(Col{d.net, d.cx});
    vddh |= d.net == kIoWell;
  }
  if (!vddh) return false;
  auto room = [&](const GatePad& p, bool with_vddh) {
    for (Coord x = p.lo; x <= p.hi; x += 5) {
      bool ok = true;
      for (const Col& c : cols)
        if (c.net != p.net && (with_vddh || c.net != kIoWell) && std::llabs(c.x - x) < clear) ok = false;
      if (ok) return true;
    }
    return false;
  };
  for (const GatePad& p : s.pads)
    if (!room(p, true) && room(p, false)) return true;
  return false;
}

// The tightest two-row packing of one lane region (type, oxide, well).
struct RegionSpan {
  bool pmos = false, hv = false;
  std::string well;
  Coord span = 0;
};

// A lower bound of the slice width from the plan: every placement the solver may find keeps
// these (its constraints of the same rule ids), so no slice is narrower. Strips keep Act.b/2
// + 5 nm from the x edges; lv strips end TGO.b before the ThickGateOx, which starts no
// nearer the left edge than the core ntap allows (NW.e + one contact + TGO.b) and holds the
// hv strips TGO.a inside; a PMOS keeps its NWell enclosure (NW.c, NW.c1); the 1.2 V NWell
// is at least NW.a wide and holds the core ntap; the 3.3 V NWell starts the template's gap
// after it and ends hv_nwell_edge before the right edge (without a 3.3 V NWell the core one
// ends that gap, less hv_nwell_edge, before the right edge, where a mirrored neighbour's 3.3 V
// NWell may reach). Each region needs its busiest row
// (two_row_span); regions of one oxide share no x. The bound is the longest such chain
// from the left edge to the right.
Coord width_lower_bound(const std::vector<RegionSpan>& spans, const SlicePlan& p, const Rules& r) {
  const Coord edge = r.nm("Act.b") / 2 + 5, contact = r.nm("Cnt.a") + 2 * r.nm("Cnt.c");
  Coord lv_end = 0;        // right end of the lv strips (from x = 0)
  Coord core_well = std::max(r.nm("NW.a"), 2 * r.nm("NW.e") + contact);
  for (const RegionSpan& g : spans) {
    if (g.hv) continue;
    const Coord in = g.pmos ? std::max(edge, r.nm("NW.c")) : edge;
    lv_end = std::max(lv_end, in + g.span);
    if (g.pmos) core_well = std::max(core_well, in + g.span + r.nm("NW.c"));
  }
  Coord bound = 0;
  if (!p.thick_oxide) {
    bound = lv_end + edge;
  } else {
    const Coord tgo = std::max(lv_end > 0 ? lv_end + r.nm("TGO.b") : 0, r.nm("NW.e") + contact + r.nm("TGO.b"));
    const Coord hv_start = tgo + r.nm("TGO.a"), hv_end = std::max(r.nm("TGO.a"), edge);
    bound = std::max(bound, tgo + r.nm("TGO.f"));
    for (const RegionSpan& g : spans) {
      if (!g.hv) continue;
      bound = std::max(bound, hv_start + g.span + hv_end);
      if (g.pmos && g.well == kCoreWell) core_well = std::max(core_well, hv_start + g.span + r.nm("NW.c1"));
    }
    if (p.io_well)
      for (const RegionSpan& g : spans)
        if (g.pmos && g.well == kIoWell) {
          const Coord start = std::max(core_well + p.tmpl.nwell_gap + r.nm("NW.c1"), hv_start);
          bound = std::max(bound, start + g.span + std::max(p.tmpl.hv_nwell_edge + r.nm("NW.c1"), hv_end));
        }
  }
  if (p.io_well) bound = std::max(bound, core_well + p.tmpl.nwell_gap + r.nm("NW.a") + p.tmpl.hv_nwell_edge);
  else bound = std::max(bound, core_well + p.tmpl.nwell_gap - p.tmpl.hv_nwell_edge);  // NW.b1 to a mirrored 3.3 V NWell
  return bound;
}

}  // namespace

SlicePlan plan_slice(const Subckt& sc, const Recipe& recipe, const SliceTemplate& t, const Rules& r, const KitModels& models) {
  SlicePlan p;
  p.cell = sc.name;
  p.tmpl = t;
  p.max_sites = recipe.max_sites;
  const Coord contact_act = r.nm("Cnt.a") + 2 * r.nm("Cnt.c");
  const Coord max_width = recipe.max_sites * t.site_width;

  // Lanes: an NMOS sits on the p-substrate (VSS); a PMOS in the NWell of its body net.
  Coord wn_max = contact_act;
  for (const Device& d : sc.devices) {
    if (!d.is_pmos() && d.b != "VSS")
      throw Error(261, at(sc, d) + ": fits no lane: an NMOS body must be VSS (the slice's p-substrate), not " + d.b);
    if (d.is_pmos() && d.b != kCoreWell && d.b != kIoWell)
      throw Error(262, at(sc, d) + ": fits no lane: a PMOS body must be VDD or VDDH (an NWell of the slice), not " + d.b);
    if (d.is_pmos() && !d.is_hv() && d.b == kIoWell)
      throw Error(263, at(sc, d) + ": fits no lane: a thin-oxide PMOS in the 3.3 V NWell would see 3.3 V across its gate");
    if (d.w / d.ng < r.nm("Act.a"))
      throw Error(264, at(sc, d) + ": finger width " + std::to_string(d.w / d.ng) + " nm is below the least Activ width, Act.a = " +
                           std::to_string(r.nm("Act.a")) + " nm");
    if (d.l < (d.is_hv() ? (d.is_pmos() ? r.nm("Gat.a4") : r.nm("Gat.a3")) : r.nm("Gat.a")))
      throw Error(265, at(sc, d) + ": L below the kit minimum (Gat.a/a3/a4)");
    if (!d.is_pmos()) {
      const Coord wf = d.w / d.ng;
      wn_max = std::max(wn_max, recipe.nmos_finger_max > 0 ? std::min(wf, recipe.nmos_finger_max) : wf);
    }
    p.io_well |= d.is_pmos() && d.b == kIoWell;
    p.thick_oxide |= d.is_hv();
  }
  p.frame = make_frame(t, r, wn_max);
  const Frame& f = p.frame;

  // Folding: each device's fingers at most its lane's height (a dog-bone's ear included).
  for (const Device& d : sc.devices) {
    Device x = d;
    const Coord cap = !d.is_pmos() ? wn_max : (d.is_hv() ? f.p_top_max_hv : f.p_top_max_lv) - f.p_bot;
    if (cap < contact_act)
      throw Error(266, at(sc, d) + ": fits no lane: the PMOS lane is " + um3(cap) + " um high, one contact needs " + um3(contact_act));
    if (d.w / d.ng > cap) {
      x.ng = fold(d, cap);
      if (x.ng == 0) throw Error(267, at(sc, d) + ": fits no lane: w = " + um3(d.w) + " um folds into no whole 5 nm fingers of at most " + um3(cap));
      const ModelRange* m = models.find(d.model);
      if (m && x.w / x.ng < m->w_min)
        throw Error(268, at(sc, d) + ": fits no lane: folded to " + std::to_string(x.ng) + " fingers of " + um3(x.w / x.ng) +
                             " um, below the model's valid width " + um3(m->w_min) + " um (" + m->file + ")");
    }
    p.devices.push_back(x);
  }

  // Regions (type, oxide, well) and, in each, one group per finger width and model.
  std::vector<Region> regions;
  auto region_of = [&](const Device& d) -> Region& {
    const std::string well = d.is_pmos() ? d.b : "";
    for (Region& g : regions)
      if (g.pmos == d.is_pmos() && g.hv == d.is_hv() && g.well == well) return g;
    regions.push_back(Region{d.is_pmos(), d.is_hv(), well, {}, {}});
    return regions.back();
  };
  std::vector<std::pair<std::tuple<bool, bool, std::string, Coord, std::string>, std::vector<const Device*>>> groups;
  for (const Device& d : p.devices) {
    region_of(d);
    const auto key = std::make_tuple(d.is_pmos(), d.is_hv(), d.is_pmos() ? d.b : std::string(), d.w / d.ng, d.model);
    auto it = std::find_if(groups.begin(), groups.end(), [&](const auto& gr) { return gr.first == key; });
    if (it == groups.end()) groups.push_back({key, {&d}});
    else it->second.push_back(&d);
  }
  // Hinted strips (recipe key `strip`) are chained as written and never cut; the rest of
  // each group goes into Euler chains.
  std::set<std::string> hinted;
  for (const auto& [line, names] : recipe.strips) {
    const std::string where = recipe.path + ":" + std::to_string(line) + ": key 'strip'";
    Chain ch;
    for (const std::string& n : names) {
      auto it = std::find_if(p.devices.begin(), p.devices.end(), [&](const Device& d) { return d.name == n; });
      if (it == p.devices.end()) throw Error(274, where + ": " + n + " is not a device of " + sc.name);
      if (!hinted.insert(n).second) throw Error(275, where + ": " + n + " is in two strips");
      const Device& d = *it;
      if (!ch.empty()) {
        const Device& prev = *ch.back().dev;
        if (prev.is_pmos() != d.is_pmos() || prev.is_hv() != d.is_hv() || prev.b != d.b || prev.model != d.model ||
            prev.w / prev.ng != d.w / d.ng)
          throw Error(276, where + ": " + prev.name + " and " + n + " differ in type, oxide, well or finger width");
        // Flip the first device too when that lets the second share its diffusion.
        if (ch.size() == 1 && ch[0].last() != d.d && ch[0].last() != d.s) ch[0].flipped = !ch[0].flipped;
        if (ch.back().last() != d.d && ch.back().last() != d.s)
          throw Error(277, where + ": " + prev.name + " and " + n + " share no diffusion net");
      }
      ch.push_back(Oriented{&d, !ch.empty() && ch.back().last() != d.d});
    }
    region_of(*ch.front().dev).hinted.push_back(ch);
  }
  for (auto& [key, devs] : groups) {
    std::vector<const Device*> free;
    for (const Device* d : devs)
      if (!hinted.count(d->name)) free.push_back(d);
    if (!free.empty())
      for (Chain& ch : euler_chains(free)) region_of(*devs.front()).chains.push_back(ch);
  }

  Contacts contacts;
  for (const std::string& port : sc.ports) contacts.wired.insert(port);
  for (const Device& d : p.devices) contacts.wired.insert(d.g);
  for (const char* s : {"VSS", "VDD", "VDDH"}) contacts.wired.insert(s);
  auto count_regions = [&](const Chain& ch) {
    std::vector<std::string> dnets;
    std::vector<const Device*> gates;
    chain_nets(ch, dnets, gates);
    for (const std::string& n : dnets) contacts.regions[n] += 1;
  };
  for (const Region& g : regions)
    for (const std::vector<Chain>* chains : {&g.chains, &g.hinted})
      for (const Chain& ch : *chains) count_regions(ch);

  // The 3.3 V NWell's tie: a one-contact ntap in a PMOS lane of that well.
  Strip tap;
  tap.name = "ntap_" + std::string(kIoWell);
  tap.lane = kRow0P;
  tap.hv = true;
  tap.tap = true;
  tap.well = kIoWell;
  tap.w = std::min<Coord>(2 * contact_act, f.p_top_max_hv - f.p_bot);
  tap.diff_w = tap.w;
  tap.length = contact_act;
  tap.diffs.push_back(DiffRegion{kIoWell, 0, tap.length, tap.length / 2, true});

  // Cut each region, build its strips; a strip longer than the widest slice fits no lane.
  std::vector<RegionSpan> spans;
  for (const Region& g : regions) {
    const bool with_tap = g.pmos && g.well == kIoWell;
    std::vector<Coord> others;
    for (const Chain& ch : g.hinted) others.push_back(make_strip(ch, r, contacts, g.pmos, g.hv, g.well).length);
    if (with_tap) others.push_back(tap.length);
    std::vector<Chain> chains = cut_region(g, f, r, contacts, others);
    chains.insert(chains.end(), g.hinted.begin(), g.hinted.end());
    std::vector<Coord> lengths;
    for (const Chain& ch : chains) {
      Strip s = make_strip(ch, r, contacts, g.pmos, g.hv, g.well);
      if (s.length + r.nm("Act.b") > max_width)
        throw Error(269, at(sc, *ch.front().dev) + ": fits no lane: its strip " + s.name + " is " + um3(s.length) +
                             " um long, the slice at most " + um3(max_width) + " um (" + recipe.where("max_sites") + ")");
      lengths.push_back(s.length);
      p.strips.push_back(s);
    }
    if (with_tap) lengths.push_back(tap.length);
    spans.push_back(RegionSpan{g.pmos, g.hv, g.well, two_row_span(lengths, r.nm("Act.b"))});
  }
  p.width_bound = width_lower_bound(spans, p, r);
  p.bound_sites = static_cast<int>((p.width_bound + t.site_width - 1) / t.site_width);
  if (p.io_well) p.strips.push_back(tap);
  for (Strip& s : p.strips) {
    s.psd_near_mid = s.pmos && f.p_bot + s.diff_w + psd_enclosure(s, r) > f.mid - r.nm("pSD.b");
    s.psd_to_mid = s.psd_near_mid && s.hv;
  }
  if (p.width_bound > max_width)
    throw Error(270, p.cell + " does not fit within " + std::to_string(recipe.max_sites) + " sites: its lower bound is " +
                         um3(p.width_bound) + " um, the slice is at most " + um3(max_width) + " um (" + recipe.where("max_sites") + ")");

  // Gate pads (fit_pads): each strip's were fitted when its region was cut; hinted strips
  // and the cut that had no better choice are refused here.
  for (Strip& s : p.strips) {
    const std::string why = fit_pads(s, f, r);
    if (!why.empty()) throw Error(271, s.name + ": " + why);
  }

  // Terminals: a riser per strapped net, per other contacted signal/VDDH diffusion and per
  // gate pad.
  std::set<std::string> nets;
  for (size_t si = 0; si < p.strips.size(); ++si) {
    Strip& s = p.strips[si];
    const std::vector<Strap> straps = plan_straps(s, static_cast<int>(si), f, r);
    // Raising the VDDH landings only moves them away from the straps' row: the straps,
    // planned with the VDDH vias low, keep M2.b from them still.
    s.vddh_at_rail = vddh_to_rail(s, static_cast<int>(si), straps, f, r);
    for (const Strap& st : straps) {
      Terminal tm;
      tm.strip = st.strip;
      tm.lo = st.via_x.front();
      tm.hi = st.via_x.back();
      tm.net = st.net;
      tm.y_via0 = st.y_via0;
      tm.strap = static_cast<int>(p.straps.size());
      p.straps.push_back(st);
      p.terminals.push_back(tm);
      nets.insert(st.net);
    }
    for (const DiffRegion& d : s.diffs) {
      if (!d.contacted || d.net == "VSS" || d.net == "VDD") continue;
      if (std::any_of(p.straps.begin(), p.straps.end(), [&](const Strap& st) { return st.strip == static_cast<int>(si) && st.net == d.net; }))
        continue;
      Terminal tm;
      tm.strip = static_cast<int>(si);
      tm.lo = tm.hi = d.cx;
      tm.net = d.net;
      tm.y_via0 = bar_via_y(f, s, d.net);
      p.terminals.push_back(tm);
      if (d.net != "VDDH") nets.insert(d.net);
    }
    for (size_t k = 0; k < s.pads.size(); ++k) {
      Terminal tm;
      tm.strip = static_cast<int>(si);
      tm.lo = s.pads[k].lo;
      tm.hi = s.pads[k].hi;
      tm.net = s.pads[k].net;
      tm.gate = true;
      tm.pad = static_cast<int>(k);
      tm.y_via0 = s.pmos ? f.p_pad_y : f.n_pad_y;
      p.terminals.push_back(tm);
      nets.insert(tm.net);
    }
  }
  p.signal_nets.assign(nets.begin(), nets.end());
  p.pins = recipe.signals();
  for (const std::string& pin : p.pins) p.pin_domain[pin] = recipe.pin(pin)->domain;
  return p;
}

}  // namespace bs
