#include "solve/placer.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <optional>

#include "core/error.h"
#include "ortools/sat/cp_model.h"
#include "ortools/sat/sat_parameters.pb.h"

namespace bs {
namespace {

namespace sat = operations_research::sat;
using sat::BoolVar;
using sat::IntVar;
using sat::LinearExpr;

// A Metal2 shape of the model: a riser (vertical, from its Via1 row to its net's track), a
// strap (horizontal, through the Via1s of one net in one strip) or a pin column. Its extent
// is [x0, x1] x [y0, y1]; rel_lo/rel_hi bound its x within its strip (flip-invariant), so
// two shapes of one strip whose hulls keep M2.b never meet.
struct M2Shape {
  LinearExpr x0, x1, y0, y1;
  std::string net;
  int strip = -1;        // -1: a pin column
  int group = -1;        // a strap and its own riser share a group
  std::optional<LinearExpr> cx;  // columns (risers, pins): centre x
  Coord rel_lo = 0, rel_hi = 0;
  bool p_lane = false;   // strip's device type (for same-row pruning)
};

// The model: every constraint is made in a labelled group. To explain an infeasible model
// the groups get enforcement literals, which the solver takes as assumptions and names in
// a sufficient core (the solve itself runs without them).
struct Model {
  sat::CpModelBuilder cp;
  bool explain = false;
  std::vector<std::pair<BoolVar, std::string>> groups;
  BoolVar group;
  void begin(const std::string& label) {
    if (!explain) return;
    group = cp.NewBoolVar().WithName(label);
    groups.push_back({group, label});
  }
  // A linear constraint of the current group, enforced by `when` (all true) if given.
  void lin(sat::Constraint c, std::initializer_list<BoolVar> when = {}) {
    for (const BoolVar& b : when) c.OnlyEnforceIf(b);
    if (explain) c.OnlyEnforceIf(group);
  }
  void clause(std::vector<BoolVar> lits) {
    if (explain) lits.push_back(~group);
    cp.AddBoolOr(lits);
  }
  BoolVar lit() { return cp.NewBoolVar(); }
};

struct Vars {
  IntVar sites;
  std::vector<IntVar> xg;  // strip x in 5 nm grid steps
  std::vector<BoolVar> flip, row1;
  IntVar tgo, lvnw, hvnw;  // grid steps
  std::map<std::string, IntVar> track;
  std::vector<IntVar> term_x;
  std::map<std::string, std::pair<IntVar, IntVar>> span;  // Metal3 span (grid steps) of each net
  std::map<std::string, IntVar> pin_k;
  LinearExpr m2len;
  std::vector<IntVar> all_ints;  // for hints
  std::vector<BoolVar> all_bools;
};

// Builds the whole model; with max_sites fixed by the caller's bounds.
Vars build(Model& M, const SlicePlan& plan, const Rules& r, int max_sites) {
  const Frame& f = plan.frame;
  const SliceTemplate& t = plan.tmpl;
  sat::CpModelBuilder& cp = M.cp;
  Vars v;
  const int64_t max_w = static_cast<int64_t>(max_sites) * t.site_width;
  auto grid = [&](const std::string& name) {
    IntVar g = cp.NewIntVar({0, max_w / 5 + 1}).WithName(name);
    v.all_ints.push_back(g);
    return g;
  };
  M.begin("frame");
  v.sites = cp.NewIntVar({plan.bound_sites, std::max(plan.bound_sites, max_sites)}).WithName("sites");
  v.all_ints.push_back(v.sites);
  const LinearExpr W = LinearExpr(v.sites) * t.site_width;
  M.lin(cp.AddLessOrEqual(v.sites, max_sites));
  const size_t ns = plan.strips.size();
  std::vector<LinearExpr> x;
  for (size_t i = 0; i < ns; ++i) {
    // Positions are whole 5 nm steps (the kit's manufacturing grid).
    v.xg.push_back(grid("x_" + plan.strips[i].name));
    x.push_back(LinearExpr(v.xg.back()) * 5);
    v.flip.push_back(cp.NewBoolVar().WithName("flip_" + plan.strips[i].name));
    v.row1.push_back(cp.NewBoolVar().WithName("row1_" + plan.strips[i].name));
    v.all_bools.push_back(v.flip.back());
    v.all_bools.push_back(v.row1.back());
  }
  v.tgo = grid("tgo_x");
  v.lvnw = grid("lv_nwell_x1");
  v.hvnw = grid("hv_nwell_x0");
  const LinearExpr tgo = LinearExpr(v.tgo) * 5, lvnw = LinearExpr(v.lvnw) * 5, hvnw = LinearExpr(v.hvnw) * 5;

  const Coord edge_act = r.nm("Act.b") / 2 + 5;  // half Act.b to the x edges (abutment)
  M.begin("strip bounds / wells (TGO.a, TGO.b, NW.c, NW.c1, NW.e, NW.e1)");
  // Strip bounds, oxide and wells: lv strips left of the ThickGateOx, hv strips in it; a
  // PMOS (or ntap) inside the NWell of its body net, the core well starting at x = 0.
  for (size_t i = 0; i < ns; ++i) {
    const Strip& s = plan.strips[i];
    M.lin(cp.AddGreaterOrEqual(x[i], edge_act));
    M.lin(cp.AddLessOrEqual(x[i] + s.length, W - edge_act));
    if (s.hv) {
      M.lin(cp.AddGreaterOrEqual(x[i], tgo + r.nm("TGO.a")));      // TGO.a
      M.lin(cp.AddLessOrEqual(x[i] + s.length, W - r.nm("TGO.a")));  // TGO box ends at the right edge
    } else {
      M.lin(cp.AddLessOrEqual(x[i] + s.length, tgo - r.nm("TGO.b")));  // TGO.b
    }
    if (!lane_is_p(s.lane)) continue;
    const Coord encl = s.tap ? (s.hv ? r.nm("NW.e1") : r.nm("NW.e")) : (s.hv ? r.nm("NW.c1") : r.nm("NW.c"));
    if (s.well == kIoWell) {
      M.lin(cp.AddGreaterOrEqual(x[i], hvnw + encl));
      M.lin(cp.AddLessOrEqual(x[i] + s.length, W - t.hv_nwell_edge - encl));
    } else {
      M.lin(cp.AddLessOrEqual(x[i] + s.length + encl, lvnw));
      M.lin(cp.AddGreaterOrEqual(x[i], encl));
    }
  }
  M.begin("core NWell and rail taps (NW.a, NW.e, TGO.b, TGO.f)");
  // The core NWell holds the ntap under the VDD rail (NW.e) and must be NW.a wide and end
  // inside the slice; that ntap and the ptaps under the VSS rails are thin-oxide Activ: each
  // holds a contact before TGO.b from the ThickGateOx (the ntap ends at the nearer edge).
  const Coord contact = r.nm("Cnt.a") + 2 * r.nm("Cnt.c");
  M.lin(cp.AddGreaterOrEqual(lvnw, std::max(r.nm("NW.a"), 2 * r.nm("NW.e") + contact)));
  M.lin(cp.AddLessOrEqual(lvnw, W));
  M.lin(cp.AddGreaterOrEqual(tgo - r.nm("TGO.b"), r.nm("NW.e") + contact));
  if (plan.thick_oxide)
    M.lin(cp.AddLessOrEqual(tgo, W - r.nm("TGO.f")));
  else
    M.lin(cp.AddEquality(tgo, W + r.nm("TGO.b")));  // no ThickGateOx: the rail taps run to the right edge
  if (plan.io_well) {
    M.begin("NW.b1 gap");
    // NW.b1: PWell between the 1.2 V and the 3.3 V NWell (the template's stated gap).
    M.lin(cp.AddGreaterOrEqual(hvnw, lvnw + t.nwell_gap));
    M.lin(cp.AddLessOrEqual(hvnw + r.nm("NW.a"), W - t.hv_nwell_edge));
  } else {
    M.lin(cp.AddEquality(hvnw, W));
    M.begin("NW.b1 gap to the mirrored neighbour");
    // No 3.3 V NWell here (no PMOS body is VDDH: a down shifter's VDDH touches no device), but
    // the right edge may face a mirrored slice whose 3.3 V NWell reaches hv_nwell_edge from the
    // seam: the core NWell keeps the template's gap (NW.b1) from it.
    M.lin(cp.AddLessOrEqual(lvnw, W - (t.nwell_gap - t.hv_nwell_edge)));
  }

  if (plan.io_well) {
    M.begin("latch-up reach of the 3.3 V NWell tie (LU.a)");
    // LU.a: every P+Activ in the 3.3 V NWell within reach of its ntap strip; the reach in x
    // is LU.a less the largest y distance of two PMOS lanes (both rows), so it holds in any row.
    const Coord reach = r.nm("LU.a") - 2 * (f.mid - f.p_bot);
    size_t tap = ns;
    for (size_t i = 0; i < ns; ++i)
      if (plan.strips[i].tap && plan.strips[i].well == kIoWell) tap = i;
    for (size_t i = 0; i < ns && tap < ns; ++i) {
      const Strip& s = plan.strips[i];
      if (!s.pmos || s.well != kIoWell) continue;
      M.lin(cp.AddLessOrEqual(x[i] + s.length - x[tap] - plan.strips[tap].length, reach));
      M.lin(cp.AddLessOrEqual(x[tap] - x[i], reach));
    }
  }
  M.begin("lane spacing (Act.b, pSD.d1, pSD.b)");
  // Same-lane strips do not overlap: Act.b, or pSD.i1 + pSD.d1 between a PMOS and an ntap.
  // Two PMOS strips' pSD boxes (pSD.i/pSD.i1 beyond each Activ, as the builder draws them)
  // either touch or overlap, or keep pSD.b. Strips of one type in the two rows are free.
  auto psd = [&](const Strip& s) { return psd_enclosure(s, r); };
  for (size_t i = 0; i < ns; ++i)
    for (size_t j = i + 1; j < ns; ++j) {
      const Strip &a = plan.strips[i], &b = plan.strips[j];
      if (lane_is_p(a.lane) != lane_is_p(b.lane)) continue;
      Coord sp = r.nm("Act.b");
      if (a.tap != b.tap) sp = std::max(sp, (a.hv || b.hv ? r.nm("pSD.i1") : r.nm("pSD.i")) + r.nm("pSD.d1"));
      BoolVar a_left = M.lit(), b_left = M.lit();
      M.lin(cp.AddLessOrEqual(x[i] + a.length + sp, x[j]), {a_left});
      M.lin(cp.AddLessOrEqual(x[j] + b.length + sp, x[i]), {b_left});
      if (a.pmos && b.pmos) {
        const Coord ext = psd(a) + psd(b);
        BoolVar a_touch = M.lit(), a_far = M.lit(), b_touch = M.lit(), b_far = M.lit();
        M.lin(cp.AddLessOrEqual(x[j] - x[i] - a.length, ext), {a_touch});
        M.lin(cp.AddGreaterOrEqual(x[j] - x[i] - a.length, ext + r.nm("pSD.b")), {a_far});
        M.lin(cp.AddLessOrEqual(x[i] - x[j] - b.length, ext), {b_touch});
        M.lin(cp.AddGreaterOrEqual(x[i] - x[j] - b.length, ext + r.nm("pSD.b")), {b_far});
        M.clause({~a_left, a_touch, a_far});
        M.clause({~b_left, b_touch, b_far});
      }
      // In one row (both row1 or neither) one is left of the other.
      M.clause({v.row1[i], v.row1[j], a_left, b_left});
      M.clause({~v.row1[i], ~v.row1[j], a_left, b_left});
      // PMOS pSD drawn up to the VDD rail's centre line in both rows: boxes of the two rows
      // meet there, so they overlap in x (and merge) or keep pSD.b apart. An lv pSD ending
      // within pSD.b of the line (not drawn to it: the core ntap) and an hv one drawn to it
      // in the other row cannot merge: they keep pSD.b apart in x.
      if ((a.psd_to_mid && b.psd_near_mid) || (a.psd_near_mid && b.psd_to_mid)) {
        const LinearExpr a0 = x[i] - psd(a), a1 = x[i] + (a.length + psd(a));
        const LinearExpr b0 = x[j] - psd(b), b1 = x[j] + (b.length + psd(b));
        std::vector<BoolVar> c1{v.row1[i], ~v.row1[j]}, c2{~v.row1[i], v.row1[j]};
        if (a.psd_to_mid && b.psd_to_mid) {
          BoolVar over = M.lit();
          M.lin(cp.AddLessOrEqual(a0, b1), {over});
          M.lin(cp.AddLessOrEqual(b0, a1), {over});
          c1.push_back(over);
          c2.push_back(over);
        }
        BoolVar al = M.lit(), bl = M.lit();
        M.lin(cp.AddLessOrEqual(a1 + r.nm("pSD.b"), b0), {al});
        M.lin(cp.AddLessOrEqual(b1 + r.nm("pSD.b"), a0), {bl});
        c1.insert(c1.end(), {al, bl});
        c2.insert(c2.end(), {al, bl});
        M.clause(c1);
        M.clause(c2);
      }
    }

  M.begin("tracks");
  std::vector<int64_t> tracks(f.signal_tracks.begin(), f.signal_tracks.end());
  for (auto& n : plan.signal_nets) {
    IntVar y = cp.NewIntVar(operations_research::Domain::FromValues(tracks)).WithName("track_" + n);
    v.track.emplace(n, y);
    v.all_ints.push_back(y);
  }

  // Metal2 shapes: risers, straps, pin columns.
  std::vector<M2Shape> shapes;
  const Coord ve = f.via_half + f.via_end;
  std::map<std::string, std::vector<LinearExpr>> net_cols;  // Via2 x of each signal net
  std::vector<LinearExpr> rel_of;
  v.m2len = LinearExpr(0);
  M.begin("risers and pads (M2.d, col_margin, pad_pitch)");
  for (size_t k = 0; k < plan.terminals.size(); ++k) {
    const Terminal& tm = plan.terminals[k];
    const Strip& s = plan.strips[tm.strip];
    // The riser's strip-relative x: fixed for a lone contact, free along a strap or a pad range.
    LinearExpr rel(tm.lo);
    if (tm.hi > tm.lo) {
      IntVar step = cp.NewIntVar({0, (tm.hi - tm.lo) / 5});
      v.all_ints.push_back(step);
      rel = LinearExpr(tm.lo) + LinearExpr(step) * 5;
    }
    rel_of.push_back(rel);
    IntVar cx = cp.NewIntVar({0, max_w}).WithName("col_x_" + std::to_string(k));
    v.term_x.push_back(cx);
    v.all_ints.push_back(cx);
    M.lin(cp.AddEquality(cx, x[tm.strip] + rel), {~v.flip[tm.strip]});
    M.lin(cp.AddEquality(cx, x[tm.strip] + s.length - rel), {v.flip[tm.strip]});
    const LinearExpr ty = tm.net == "VDDH" ? LinearExpr(t.vddh_y) : LinearExpr(v.track.at(tm.net));
    const LinearExpr yv = LinearExpr(tm.y_via0) + LinearExpr(v.row1[tm.strip]) * (f.height - 2 * tm.y_via0);
    IntVar lo = cp.NewIntVar({-f.m2_min_len, f.height + f.m2_min_len}), hi = cp.NewIntVar({-f.m2_min_len, f.height + 2 * f.m2_min_len});
    v.all_ints.push_back(lo);
    v.all_ints.push_back(hi);
    // M2.d: a column shorter than m2_min_len grows past its upper end, as the builder draws it.
    cp.AddMinEquality(lo, {yv - ve, ty - ve});
    cp.AddMaxEquality(hi, {yv + ve, ty + ve, LinearExpr(lo) + f.m2_min_len});
    IntVar len = cp.NewIntVar({0, f.height});
    v.all_ints.push_back(len);
    cp.AddAbsEquality(len, yv - ty);
    v.m2len += len;
    M.lin(cp.AddGreaterOrEqual(cx, f.col_margin));
    M.lin(cp.AddLessOrEqual(cx, W - f.col_margin));
    shapes.push_back(M2Shape{LinearExpr(cx) - f.m2_w / 2, LinearExpr(cx) + f.m2_w / 2, lo, hi, tm.net, tm.strip, tm.strap, LinearExpr(cx),
                             tm.lo - f.m2_w / 2, tm.hi + f.m2_w / 2, s.pmos});
    if (tm.net != "VDDH") net_cols[tm.net].push_back(cx);
  }
  // Pads of one strip keep pad_pitch (M1.b, Gat.b), in the order of their devices.
  for (size_t a = 0; a < plan.terminals.size(); ++a)
    for (size_t b = 0; b < plan.terminals.size(); ++b) {
      const Terminal &ta = plan.terminals[a], &tb = plan.terminals[b];
      if (ta.gate && tb.gate && ta.strip == tb.strip && tb.pad == ta.pad + 1)
        M.lin(cp.AddGreaterOrEqual(rel_of[b] - rel_of[a], f.pad_pitch));
    }
  M.begin("straps (M2.c1)");
  for (size_t k = 0; k < plan.straps.size(); ++k) {
    const Strap& st = plan.straps[k];
    const Strip& s = plan.strips[st.strip];
    const Coord r0 = st.via_x.front() - ve, r1 = st.via_x.back() + ve;
    IntVar x0 = cp.NewIntVar({0, max_w}), x1 = cp.NewIntVar({0, max_w});
    v.all_ints.push_back(x0);
    v.all_ints.push_back(x1);
    M.lin(cp.AddEquality(x0, x[st.strip] + r0), {~v.flip[st.strip]});
    M.lin(cp.AddEquality(x1, x[st.strip] + r1), {~v.flip[st.strip]});
    M.lin(cp.AddEquality(x0, x[st.strip] + (s.length - r1)), {v.flip[st.strip]});
    M.lin(cp.AddEquality(x1, x[st.strip] + (s.length - r0)), {v.flip[st.strip]});
    const LinearExpr yv = LinearExpr(st.y_via0) + LinearExpr(v.row1[st.strip]) * (f.height - 2 * st.y_via0);
    M.lin(cp.AddGreaterOrEqual(x0, r.nm("M2.b") / 2));
    M.lin(cp.AddLessOrEqual(x1, W - r.nm("M2.b") / 2));
    shapes.push_back(M2Shape{x0, x1, yv - f.m2_w / 2, yv + f.m2_w / 2, st.net, st.strip, static_cast<int>(k), std::nullopt, r0, r1, s.pmos});
  }
  M.begin("pin tracks and sides");
  // Pin columns on the Metal2 pin track grid, centred on their net's track.
  for (auto& p : plan.pins) {
    IntVar k = cp.NewIntVar({0, max_w / t.pin_pitch + 1}).WithName("pin_" + p);
    v.pin_k.emplace(p, k);
    v.all_ints.push_back(k);
    const LinearExpr cx = LinearExpr(t.pin_offset) + LinearExpr(k) * t.pin_pitch;
    const LinearExpr ty(v.track.at(p));
    M.lin(cp.AddGreaterOrEqual(cx, f.col_margin));
    M.lin(cp.AddLessOrEqual(cx, W - f.col_margin));
    // A pin sits on its own domain's side: 1.2 V pins left of the ThickGateOx edge (toward
    // the core rows), 3.3 V pins over it.
    if (plan.thick_oxide) {
      if (plan.pin_domain.at(p) == kIoWell)
        M.lin(cp.AddGreaterOrEqual(cx, tgo));
      else
        M.lin(cp.AddLessOrEqual(cx, tgo));
    }
    M.lin(cp.AddGreaterOrEqual(ty - f.pin_len / 2, f.col_margin));
    M.lin(cp.AddLessOrEqual(ty + f.pin_len / 2, f.height - f.col_margin));
    shapes.push_back(M2Shape{cx - f.m2_w / 2, cx + f.m2_w / 2, ty - f.pin_len / 2, ty + f.pin_len / 2, p, -1, -1, cx, 0, 0, false});
    net_cols[p].push_back(cx);
  }

  M.begin("Metal2 spacing (M2.b)");
  // M2.b between any two shapes; two columns of one net may coincide instead (their Via2s
  // on the track are then one). Pairs that cannot meet get no constraint: a strap and its
  // own riser, two shapes of one strip whose x hulls keep M2.b, and two shapes of strips of
  // one device type when both strips are in one row (such strips keep Act.b, and every shape
  // lies within its strip's x extent).
  const Coord m2b = r.nm("M2.b");
  for (size_t a = 0; a < shapes.size(); ++a)
    for (size_t b = a + 1; b < shapes.size(); ++b) {
      const M2Shape &sa = shapes[a], &sb = shapes[b];
      if (sa.group >= 0 && sa.group == sb.group && sa.strip == sb.strip) continue;
      if (sa.strip >= 0 && sa.strip == sb.strip && (sa.rel_hi + m2b <= sb.rel_lo || sb.rel_hi + m2b <= sa.rel_lo)) continue;
      std::vector<BoolVar> any;
      for (int side = 0; side < 4; ++side) any.push_back(M.lit());
      M.lin(cp.AddLessOrEqual(sa.x1 + m2b, sb.x0), {any[0]});
      M.lin(cp.AddLessOrEqual(sb.x1 + m2b, sa.x0), {any[1]});
      M.lin(cp.AddLessOrEqual(sa.y1 + m2b, sb.y0), {any[2]});
      M.lin(cp.AddLessOrEqual(sb.y1 + m2b, sa.y0), {any[3]});
      if (sa.net == sb.net && sa.cx && sb.cx) {
        any.push_back(M.lit());
        M.lin(cp.AddEquality(*sa.cx, *sb.cx), {any.back()});
      }
      if (sa.strip >= 0 && sb.strip >= 0 && sa.strip != sb.strip && sa.p_lane == sb.p_lane) {
        // Only when the two strips are in different rows.
        std::vector<BoolVar> c1 = any, c2 = any;
        c1.push_back(v.row1[sa.strip]);
        c1.push_back(~v.row1[sb.strip]);
        c2.push_back(~v.row1[sa.strip]);
        c2.push_back(v.row1[sb.strip]);
        M.clause(c1);
        M.clause(c2);
      } else {
        M.clause(any);
      }
    }

  M.begin("Metal3 tracks (M3.b, M3.d)");
  // Each net's Metal3 runs from its first to its last Via2 (+ the via's end cap), at least
  // M3.d long; nets on one track keep M3.b along it.
  const Coord m3b = r.nm("M3.b");
  for (auto& n : plan.signal_nets) {
    IntVar lo = grid("m3_lo_" + n), hi = grid("m3_hi_" + n);
    const LinearExpr l5 = LinearExpr(lo) * 5, h5 = LinearExpr(hi) * 5;
    for (const LinearExpr& c : net_cols.at(n)) {
      M.lin(cp.AddLessOrEqual(l5, c));
      M.lin(cp.AddLessOrEqual(c, h5));
    }
    M.lin(cp.AddGreaterOrEqual(h5 - l5, f.m3_span_min));
    M.lin(cp.AddGreaterOrEqual(l5 - ve, m3b / 2));
    M.lin(cp.AddLessOrEqual(h5 + ve, W - m3b / 2));
    v.span.emplace(n, std::make_pair(lo, hi));
  }
  for (size_t a = 0; a < plan.signal_nets.size(); ++a)
    for (size_t b = a + 1; b < plan.signal_nets.size(); ++b) {
      const auto &na = plan.signal_nets[a], &nb = plan.signal_nets[b];
      const auto &pa = v.span.at(na), &pb = v.span.at(nb);
      BoolVar same = M.lit(), al = M.lit(), bl = M.lit();
      cp.AddEquality(v.track.at(na), v.track.at(nb)).OnlyEnforceIf(same);
      cp.AddNotEqual(v.track.at(na), v.track.at(nb)).OnlyEnforceIf(~same);
      M.lin(cp.AddLessOrEqual(LinearExpr(pa.second) * 5 + (2 * ve + m3b), LinearExpr(pb.first) * 5), {al});
      M.lin(cp.AddLessOrEqual(LinearExpr(pb.second) * 5 + (2 * ve + m3b), LinearExpr(pa.first) * 5), {bl});
      M.clause({~same, al, bl});
    }
  return v;
}

sat::SatParameters params(const SolverLimits& lim, double dtime, bool eager_lp = false) {
  sat::SatParameters p;
  // The width proof: the LP relaxation built up front, not lazily (the stress cell's proof
  // takes 4.5 s instead of 7); the Metal2 length search, started from a hint, does better
  // with the default.
  p.set_add_lp_constraints_lazily(!eager_lp);
  p.set_num_workers(1);  // one worker: the search, and so the result, repeats on any machine
  p.set_random_seed(lim.seed);
  p.set_max_deterministic_time(dtime);
  // No presolve: on this model (many enforced linear constraints) it costs more than it
  // saves: the 26-device stress cell solves in half the time without it, same answers.
  p.set_cp_model_presolve(false);
  return p;
}

// The placement from the width solution `res`, or from the length solution `len` when it
// found one.
Placement finish(const SlicePlan& plan, const Vars& v, const sat::CpSolverResponse& res, const sat::CpSolverResponse& len, double dtime) {
  const SliceTemplate& t = plan.tmpl;
  const bool have_len = len.status() == sat::CpSolverStatus::OPTIMAL || len.status() == sat::CpSolverStatus::FEASIBLE;
  const sat::CpSolverResponse& m = have_len ? len : res;

  auto val = [&](const IntVar& e) { return static_cast<Coord>(sat::SolutionIntegerValue(m, e)); };
  Placement pl;
  pl.sites = static_cast<int>(val(v.sites));
  pl.width = pl.sites * t.site_width;
  for (size_t i = 0; i < plan.strips.size(); ++i) {
    pl.strip_lane.push_back(lane_in_row(plan.strips[i].lane, sat::SolutionBooleanValue(m, v.row1[i]) ? 1 : 0));
    pl.strip_x.push_back(5 * val(v.xg[i]));
    pl.strip_flip.push_back(sat::SolutionBooleanValue(m, v.flip[i]));
  }
  pl.tgo_x = 5 * val(v.tgo);
  pl.lv_nwell_x1 = 5 * val(v.lvnw);
  pl.hv_nwell_x0 = 5 * val(v.hvnw);
  for (const IntVar& c : v.term_x) pl.terminal_x.push_back(val(c));
  for (auto& p : plan.pins) pl.pin_x[p] = t.pin_offset + val(v.pin_k.at(p)) * t.pin_pitch;
  for (auto& n : plan.signal_nets) {
    pl.track_y[n] = val(v.track.at(n));
    // The Metal3 from the first to the last Via2, stretched to the model's span when M3.d
    // asks for more.
    std::vector<Coord> xs;
    for (size_t k = 0; k < plan.terminals.size(); ++k)
      if (plan.terminals[k].net == n) xs.push_back(pl.terminal_x[k]);
    if (pl.pin_x.count(n)) xs.push_back(pl.pin_x.at(n));
    Coord c0 = *std::min_element(xs.begin(), xs.end()), c1 = *std::max_element(xs.begin(), xs.end());
    if (c1 - c0 < plan.frame.m3_span_min) c0 = 5 * val(v.span.at(n).first), c1 = 5 * val(v.span.at(n).second);
    pl.track_span[n] = {c0, c1};
  }
  pl.m2_length = static_cast<Coord>(sat::SolutionIntegerValue(m, v.m2len));
  pl.solver_dtime = dtime;
  return pl;
}

}  // namespace

Placement place_slice(const SlicePlan& plan, const Rules& r, const SolverLimits& lim) {
  const int max_sites = plan.max_sites;
  const bool trace = std::getenv("BSLICE_TRACE") != nullptr;
  Model M;
  Vars v = build(M, plan, r, max_sites);
  double dtime = 0;

  // 1. Least width: minimise the site count; the answer counts only when proven.
  M.cp.Minimize(v.sites);
  sat::CpSolverResponse res = sat::SolveWithParameters(M.cp.Build(), params(lim, lim.width_dtime, true));
  dtime += res.deterministic_time();
  if (trace) std::fprintf(stderr, "bslice: width: status %d, sites %g, bound %g, dtime %.2f\n", static_cast<int>(res.status()),
                          res.objective_value(), res.best_objective_bound(), res.deterministic_time());
  if (res.status() == sat::CpSolverStatus::INFEASIBLE) {
    // Name the rule groups of a sufficient infeasible core.
    Model E;
    E.explain = true;
    build(E, plan, r, max_sites);
    for (auto& [lit, label] : E.groups) E.cp.AddAssumption(lit);
    sat::CpSolverResponse why = sat::SolveWithParameters(E.cp.Build(), params(lim, lim.width_dtime));
    std::string names;
    for (int idx : why.sufficient_assumptions_for_infeasibility())
      for (auto& [lit, label] : E.groups)
        if (lit.index() == idx) names += " [" + label + "]";
    if (names.empty()) names = " (not found within the budget)";
    throw Error(301, "no placement of " + plan.cell + " within " + std::to_string(max_sites) + " sites; conflict:" + names);
  }
  if (res.status() != sat::CpSolverStatus::OPTIMAL)
    throw Error(302, "solver budget (deterministic time " + std::to_string(lim.width_dtime) + ") spent before the least width of " +
                         plan.cell + " was proven (best " + std::to_string(static_cast<int>(res.objective_value())) + " sites, bound " +
                         std::to_string(static_cast<int>(res.best_objective_bound())) + ")");
  const int best_sites = static_cast<int>(sat::SolutionIntegerValue(res, v.sites));

  // 2. Least Metal2 column length at that width, from the width solution as a hint (none
  // with a zero budget: the width proof's placement is kept).
  sat::CpModelBuilder& cp = M.cp;
  if (lim.length_dtime <= 0) {
    sat::CpSolverResponse none;
    return finish(plan, v, res, none, dtime);
  }
  cp.AddEquality(v.sites, best_sites);
  for (const IntVar& i : v.all_ints) cp.AddHint(i, sat::SolutionIntegerValue(res, i));
  for (const BoolVar& b : v.all_bools) cp.AddHint(b, sat::SolutionBooleanValue(res, b));
  cp.Minimize(v.m2len);
  sat::CpSolverResponse len = sat::SolveWithParameters(cp.Build(), params(lim, lim.length_dtime));
  dtime += len.deterministic_time();
  if (trace) std::fprintf(stderr, "bslice: length: status %d, %g nm (bound %g), dtime %.2f\n", static_cast<int>(len.status()),
                          len.objective_value(), len.best_objective_bound(), len.deterministic_time());
  return finish(plan, v, res, len, dtime);
}

}  // namespace bs
