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

bool is_power(const std::string& n) { return n == "VSS" || n == "VDD" || n == "VDDH"; }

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
  f.col_pitch = m2_w + r.nm("M2.b");
  f.pad_pitch = std::max(f.pad_poly + r.nm("Gat.b"), f.pad_m1 + r.nm("M1.b"));
  f.via_half = r.nm("V1.a") / 2;
  f.via_end = std::max({r.nm("V1.c1"), r.nm("V2.c1")});
  f.col_margin = std::max({m2_w / 2 + r.nm("M2.b") / 2, f.via_half + f.via_end + r.nm("M3.b") / 2,
                           f.pad_m1 / 2 + r.nm("M1.b") / 2, f.pad_poly / 2 + r.nm("Gat.b") / 2});
  f.col_margin = round_up(f.col_margin, 10);
  f.m2_min_len = round_up(r.area_nm2("M2.d") / m2_w + 1, 10);
  f.m3_min_len = round_up(r.area_nm2("M3.d") / m2_w + 1, 10);
  f.pin_len = 3 * t.signal_pitch;
  const Coord m3_w = std::max(r.nm("M3.a"), r.nm("V2.a") + 2 * r.nm("M3.c"));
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

// Gate pads: at their finger, moved off a signal column that crowds one side (lv fingers
// are short; a pad and a column that close cannot be kept apart by their tracks either:
// the shortest Metal2 column is longer than the gap). Then neighbours are spread to
// pad_pitch (a series stack's gates are closer than that), a pad never back toward the
// column it moved off, and no pad's poly may come within Gat.b of the next finger. Sets
// each gate's pad_dx; returns why the pads do not fit, or "".
std::string pads_fit(Strip& s, const Frame& f, const Rules& r) {
  const Coord hp = f.pad_poly / 2;
  std::vector<bool> no_left(s.gates.size(), false), no_right(s.gates.size(), false);
  for (size_t k = 0; k < s.gates.size(); ++k) {
    GateFinger& g = s.gates[k];
    g.pad_dx = 0;
    auto col_dist = [&](const DiffRegion& d) { return std::llabs(d.cx - g.x); };
    auto crowds = [&](const DiffRegion& d) { return d.contacted && !is_power(d.net) && col_dist(d) < f.col_pitch; };
    no_left[k] = crowds(s.diffs[k]);
    no_right[k] = crowds(s.diffs[k + 1]);
    if (no_left[k] && no_right[k]) return "the gate pad of " + g.device + " has no room between two signal columns";
    if (no_left[k]) g.pad_dx = f.col_pitch - col_dist(s.diffs[k]);
    if (no_right[k]) g.pad_dx = -(f.col_pitch - col_dist(s.diffs[k + 1]));
  }
  for (size_t pass = 0; pass <= s.gates.size(); ++pass) {
    bool moved = false;
    for (size_t k = 1; k < s.gates.size(); ++k) {
      GateFinger &a = s.gates[k - 1], &b = s.gates[k];
      const Coord short_by = f.pad_pitch - ((b.x + b.pad_dx) - (a.x + a.pad_dx));
      if (short_by <= 0) continue;
      if (no_left[k - 1] && no_right[k])
        return "the gate pads of " + a.device + " and " + b.device + " are pinned between signal columns closer than pad_pitch";
      const Coord left = no_left[k - 1] ? 0 : no_right[k] ? short_by : round_up(short_by / 2, 5);
      a.pad_dx -= left;
      b.pad_dx += round_up(short_by - left, 5);
      moved = true;
    }
    if (!moved) break;
  }
  for (size_t k = 0; k < s.gates.size(); ++k) {
    const GateFinger& g = s.gates[k];
    const Coord px = g.x + g.pad_dx, x0 = std::min(px - hp, g.x - g.l / 2), x1 = std::max(px + hp, g.x - g.l / 2 + g.l);
    if ((k > 0 && s.gates[k - 1].x - s.gates[k - 1].l / 2 + s.gates[k - 1].l + r.nm("Gat.b") > x0) ||
        (k + 1 < s.gates.size() && x1 + r.nm("Gat.b") > s.gates[k + 1].x - s.gates[k + 1].l / 2))
      return "the gate pad of " + g.device + " would bring its poly within Gat.b of the next finger";
  }
  return "";
}

// Least width of the busier of two rows holding `lengths` (each strip Act.b from the next):
// every split into two rows for up to 16 strips, longest-first greedy beyond.
Coord two_row_span(std::vector<Coord> lengths, Coord space) {
  std::sort(lengths.rbegin(), lengths.rend());
  auto row = [&](Coord sum, int n) { return n ? sum + (n - 1) * space : 0; };
  if (lengths.size() > 16) {
    Coord a = 0, b = 0;
    int na = 0, nb = 0;
    for (Coord l : lengths) (row(a, na) <= row(b, nb) ? (a += l, ++na) : (b += l, ++nb));
    return std::max(row(a, na), row(b, nb));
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
// fit their gate pads (pads_fit): least span of the busier row, then fewest Metal2 columns
// (signal and VDDH contacts), then fewest strips; only at shared
// diffusions that have a contact anyway. At most 2^12 cut sets are tried; a region with
// more cut points keeps its chains whole.
// `fixed` are the lengths of the region's other strips (hinted ones, the ntap).
std::vector<Chain> cut_region(const Region& g, const Frame& f, const Rules& r, const Contacts& contacts, const std::vector<Coord>& fixed) {
  struct Cut {
    size_t chain, at;  // cut before item `at` of chain `chain`
  };
  std::vector<Cut> cuts;
  for (size_t c = 0; c < g.chains.size(); ++c)
    for (size_t k = 1; k < g.chains[c].size(); ++k)
      if (contacts.needs(g.chains[c][k].first(), false)) cuts.push_back(Cut{c, k});
  if (cuts.size() > 12) return g.chains;
  std::vector<Chain> best = g.chains;  // kept when no cut set fits its gate pads
  std::tuple<Coord, size_t, size_t> best_score{-1, 0, 0};
  for (unsigned mask = 0; mask < (1u << cuts.size()); ++mask) {
    std::vector<Chain> pieces;
    for (size_t c = 0; c < g.chains.size(); ++c) {
      Chain piece;
      for (size_t k = 0; k < g.chains[c].size(); ++k) {
        bool cut = false;
        for (size_t j = 0; j < cuts.size(); ++j) cut |= (mask >> j & 1u) && cuts[j].chain == c && cuts[j].at == k;
        if (cut) pieces.push_back(piece), piece.clear();
        piece.push_back(g.chains[c][k]);
      }
      pieces.push_back(piece);
    }
    std::vector<Coord> lengths;
    size_t columns = 0;
    bool fits = true;
    for (const Chain& p : pieces) {
      Strip s = make_strip(p, r, contacts, g.pmos, g.hv, g.well);
      fits &= pads_fit(s, f, r).empty();
      lengths.push_back(s.length);
      for (const DiffRegion& d : s.diffs) columns += d.contacted && d.net != "VSS" && d.net != "VDD";
    }
    lengths.insert(lengths.end(), fixed.begin(), fixed.end());
    const Coord span = two_row_span(lengths, r.nm("Act.b"));
    const std::tuple<Coord, size_t, size_t> score{span, columns, pieces.size()};
    if (fits && (std::get<0>(best_score) < 0 || score < best_score)) {
      best_score = score;
      best = pieces;
    }
  }
  return best;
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
  // The width bound: the busier row of every region, plus what stands between a strip and
  // the edge (Act.b / 2 each side) — the regions also sit side by side, so it is loose.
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
    p.width_bound = std::max(p.width_bound, two_row_span(lengths, r.nm("Act.b")) + r.nm("Act.b"));
  }
  if (p.io_well) p.strips.push_back(tap);
  for (Strip& s : p.strips)
    s.psd_to_mid = s.pmos && f.p_bot + s.diff_w + psd_enclosure(s, r) > f.mid - r.nm("pSD.b");
  if (p.width_bound > max_width)
    throw Error(270, p.cell + " does not fit within " + std::to_string(recipe.max_sites) + " sites: its busiest lane region needs " +
                         um3(p.width_bound) + " um, the slice is at most " + um3(max_width) + " um (" + recipe.where("max_sites") + ")");

  // Gate pads (pads_fit): each strip's were fitted when its region was cut; hinted strips
  // and the cut that had no better choice are refused here.
  for (Strip& s : p.strips) {
    const std::string why = pads_fit(s, f, r);
    if (!why.empty()) throw Error(271, s.name + ": " + why);
  }

  // Terminals: one Via1 per contacted signal/VDDH diffusion and per gate pad.
  const Coord via_in = (r.nm("Cnt.c") - r.nm("M1.c1")) + f.via_end + f.via_half;  // from active edge to via centre
  std::set<std::string> nets;
  for (size_t si = 0; si < p.strips.size(); ++si) {
    const Strip& s = p.strips[si];
    for (const DiffRegion& d : s.diffs) {
      if (!d.contacted || d.net == "VSS" || d.net == "VDD") continue;
      Terminal tm;
      tm.strip = static_cast<int>(si);
      tm.x = d.cx;
      tm.net = d.net;
      tm.y_via0 = bar_via_y(f, s, d.net, via_in);
      p.terminals.push_back(tm);
      if (d.net != "VDDH") nets.insert(d.net);
    }
    for (const GateFinger& g : s.gates) {
      Terminal tm;
      tm.strip = static_cast<int>(si);
      tm.x = g.x + g.pad_dx;
      tm.net = g.net;
      tm.gate = true;
      tm.y_via0 = s.pmos ? f.p_pad_y : f.n_pad_y;
      p.terminals.push_back(tm);
      nets.insert(g.net);
    }
  }
  p.signal_nets.assign(nets.begin(), nets.end());
  p.pins = recipe.signals();
  for (const std::string& pin : p.pins) p.pin_domain[pin] = recipe.pin(pin)->domain;
  return p;
}

}  // namespace bs
