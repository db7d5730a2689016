#include "solve/placer.h"

#include <z3++.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>

#include "core/error.h"

namespace bs {
namespace {

z3::expr zmin(const z3::expr& a, const z3::expr& b) { return z3::ite(a < b, a, b); }
z3::expr zmax(const z3::expr& a, const z3::expr& b) { return z3::ite(a > b, a, b); }
z3::expr zabs(const z3::expr& a) { return z3::ite(a < 0, -a, a); }

}  // namespace

Placement place_slice(const SlicePlan& plan, const Rules& r, const Damage& damage, const SolverLimits& lim) {
  const Frame& f = plan.frame;
  const SliceTemplate& t = plan.tmpl;
  z3::context ctx;
  z3::params prm(ctx);
  prm.set("rlimit", static_cast<unsigned>(std::min<uint64_t>(lim.rlimit, 4000000000ULL)));
  ctx.set("smt.random_seed", static_cast<int>(lim.seed));
  ctx.set("sat.random_seed", static_cast<int>(lim.seed));
  z3::solver solver(ctx);
  solver.set(prm);
  auto I = [&](Coord v) { return ctx.int_val(static_cast<int64_t>(v)); };
  // Every constraint keeps a label, so an infeasible model can name its conflicting rules.
  std::vector<std::pair<z3::expr, std::string>> all;
  std::string label = "frame";
  auto add = [&](const z3::expr& e) {
    solver.add(e);
    all.push_back({e, label});
  };

  const size_t ns = plan.strips.size();
  z3::expr sites = ctx.int_const("sites");
  z3::expr W = sites * I(t.site_width);
  const int max_sites = std::min(lim.max_sites, plan.max_sites);
  add(sites >= 1 && sites <= max_sites);
  std::vector<z3::expr> x, fl, row1;
  for (size_t i = 0; i < ns; ++i) {
    row1.push_back(ctx.bool_const(("row1_" + plan.strips[i].name).c_str()));
    // Positions are whole 5 nm steps (the kit's manufacturing grid).
    x.push_back(ctx.int_const(("x_" + plan.strips[i].name).c_str()) * 5);
    fl.push_back(ctx.bool_const(("flip_" + plan.strips[i].name).c_str()));
  }
  z3::expr tgo = ctx.int_const("tgo_x") * 5;
  z3::expr lvnw = ctx.int_const("lv_nwell_x1") * 5;
  z3::expr hvnw = ctx.int_const("hv_nwell_x0") * 5;

  const Coord edge_act = r.nm("Act.b") / 2 + 5;  // half Act.b to the x edges (abutment)
  label = "strip bounds / wells (TGO.a, TGO.b, NW.c, NW.c1, NW.e, NW.e1)";
  // Strip bounds, oxide and wells: lv strips left of the ThickGateOx, hv strips in it; a
  // PMOS (or ntap) inside the NWell of its body net, the core well starting at x = 0.
  for (size_t i = 0; i < ns; ++i) {
    const Strip& s = plan.strips[i];
    add(x[i] >= I(edge_act) && x[i] + I(s.length) <= W - I(edge_act));
    if (s.hv) {
      add(x[i] >= tgo + I(r.nm("TGO.a")));               // TGO.a
      add(x[i] + I(s.length) <= W - I(r.nm("TGO.a")));   // TGO box ends at the right edge
    } else {
      add(x[i] + I(s.length) <= tgo - I(r.nm("TGO.b")));  // TGO.b
    }
    if (!lane_is_p(s.lane)) continue;
    const Coord encl = s.tap ? (s.hv ? r.nm("NW.e1") : r.nm("NW.e")) : (s.hv ? r.nm("NW.c1") : r.nm("NW.c"));
    if (s.well == kIoWell) {
      add(x[i] >= hvnw + I(encl));
      add(x[i] + I(s.length) <= W - I(t.hv_nwell_edge) - I(encl));
    } else {
      add(x[i] + I(s.length) + I(encl) <= lvnw);
      add(x[i] >= I(encl));
    }
  }
  label = "core NWell and rail taps (NW.a, NW.e, TGO.b, TGO.f)";
  // The core NWell holds the ntap under the VDD rail (NW.e) and must be NW.a wide; that
  // ntap and the ptaps under the VSS rails are thin-oxide Activ: each holds a contact
  // before TGO.b from the ThickGateOx (the ntap ends at the nearer of the two edges).
  const Coord contact = r.nm("Cnt.a") + 2 * r.nm("Cnt.c");
  add(lvnw >= I(std::max(r.nm("NW.a"), 2 * r.nm("NW.e") + contact)));
  add(tgo - I(r.nm("TGO.b")) >= I(r.nm("NW.e") + contact));
  if (plan.thick_oxide)
    add(tgo <= W - I(r.nm("TGO.f")));
  else
    add(tgo == W + I(r.nm("TGO.b")));  // no ThickGateOx: the rail taps run to the right edge
  if (plan.io_well) {
    label = "NW.b1 gap";
    // NW.b1: PWell between the 1.2 V and the 3.3 V NWell (the template's stated gap).
    // Damage: without the gap the wells are drawn half NW.b apart. The kit deck joins the two
    // NWells into one net through the device diffusions, so NW.b1 alone would not fire there;
    // its same-net NW.b does.
    if (damage.drop_nwell_gap)
      add(hvnw == lvnw + I(r.nm("NW.b") / 2));
    else
      add(hvnw >= lvnw + I(t.nwell_gap));
    add(hvnw + I(r.nm("NW.a")) <= W - I(t.hv_nwell_edge));
  } else {
    add(hvnw == W);
  }

  label = "lane spacing (Act.b, pSD.d1, pSD.b)";
  // Same-lane strips do not overlap: Act.b, or pSD.i1 + pSD.d1 between a PMOS and an ntap.
  // Two PMOS strips' pSD boxes (pSD.i/pSD.i1 beyond each Activ, as the builder draws them)
  // either touch or overlap, or keep pSD.b.
  auto psd = [&](const Strip& s) { return psd_enclosure(s, r); };
  for (size_t i = 0; i < ns; ++i)
    for (size_t j = i + 1; j < ns; ++j) {
      const Strip &a = plan.strips[i], &b = plan.strips[j];
      if (lane_is_p(a.lane) != lane_is_p(b.lane)) continue;  // same type; same row is the condition below
      Coord sp = r.nm("Act.b");
      if (a.tap != b.tap) sp = std::max(sp, (a.hv || b.hv ? r.nm("pSD.i1") : r.nm("pSD.i")) + r.nm("pSD.d1"));
      z3::expr a_left = x[i] + I(a.length + sp) <= x[j], b_left = x[j] + I(b.length + sp) <= x[i];
      if (a.pmos && b.pmos) {
        const Coord ext = psd(a) + psd(b);
        a_left = a_left && (x[j] - x[i] - I(a.length) <= I(ext) || x[j] - x[i] - I(a.length) >= I(ext + r.nm("pSD.b")));
        b_left = b_left && (x[i] - x[j] - I(b.length) <= I(ext) || x[i] - x[j] - I(b.length) >= I(ext + r.nm("pSD.b")));
      }
      add(row1[i] != row1[j] || a_left || b_left);
      // PMOS pSD drawn up to the VDD rail's centre line in both rows: boxes of the two rows
      // meet there, so they overlap in x (and merge) or keep pSD.b apart.
      if (a.psd_to_mid && b.psd_to_mid) {
        const z3::expr a0 = x[i] - I(psd(a)), a1 = x[i] + I(a.length + psd(a));
        const z3::expr b0 = x[j] - I(psd(b)), b1 = x[j] + I(b.length + psd(b));
        add(row1[i] == row1[j] || (a0 <= b1 && b0 <= a1) || a1 + I(r.nm("pSD.b")) <= b0 || b1 + I(r.nm("pSD.b")) <= a0);
      }
    }

  label = "tracks";
  // Signal tracks.
  std::map<std::string, z3::expr> track;
  for (auto& n : plan.signal_nets) {
    z3::expr y = ctx.int_const(("track_y_" + n).c_str());
    z3::expr_vector dom(ctx);
    for (Coord c : f.signal_tracks) dom.push_back(y == I(c));
    add(z3::mk_or(dom));
    track.emplace(n, y);
  }
  {
    z3::expr_vector ys(ctx);
    for (auto& n : plan.signal_nets) ys.push_back(track.at(n));
    if (ys.size() > 1) add(z3::distinct(ys));
  }
  auto track_y = [&](const std::string& n) { return track.at(n); };

  // Columns: x, net, and y span (Metal2 from the Via1 to the track, at least M2.d long).
  struct Col {
    z3::expr x, lo, hi;
    std::string net;
    bool gate;
    int lane;   // row-0 lane (type); -1 for pin columns
    int strip;  // -1 for pin columns
  };
  std::vector<Col> cols;
  z3::expr m2len = I(0);
  const Coord ext = f.via_half + f.via_end;
  for (const Terminal& tm : plan.terminals) {
    const Strip& s = plan.strips[tm.strip];
    z3::expr cx = x[tm.strip] + z3::ite(fl[tm.strip], I(s.length - tm.x), I(tm.x));
    z3::expr ty = tm.net == "VDDH" ? I(t.vddh_y) : track_y(tm.net);
    z3::expr yv = z3::ite(row1[tm.strip], I(f.height - tm.y_via0), I(tm.y_via0));
    z3::expr lo0 = zmin(yv, ty) - I(ext), hi0 = zmax(yv, ty) + I(ext);
    z3::expr mid = (lo0 + hi0) / 10 * 5;  // on the 5 nm grid, as the builder rounds
    z3::expr shortc = hi0 - lo0 < I(f.m2_min_len);
    const std::string id = std::to_string(cols.size());
    z3::expr lo = ctx.int_const(("col_lo_" + id).c_str()), hi = ctx.int_const(("col_hi_" + id).c_str());
    z3::expr cxv = ctx.int_const(("col_x_" + id).c_str());
    add(lo == z3::ite(shortc, mid - I(f.m2_min_len / 2), lo0));
    add(hi == z3::ite(shortc, mid + I(f.m2_min_len / 2), hi0));
    add(cxv == cx);
    cols.push_back(Col{cxv, lo, hi, tm.net, tm.gate, s.lane, tm.strip});
    m2len = m2len + zabs(yv - ty);
    add(cx >= I(f.col_margin) && cx <= W - I(f.col_margin));
  }
  label = "pin tracks and sides";
  // Pin columns on the Metal2 pin track grid, centred on their net's track.
  std::map<std::string, z3::expr> pink;
  for (auto& p : plan.pins) {
    z3::expr k = ctx.int_const(("pin_" + p).c_str());
    pink.emplace(p, k);
    z3::expr cx = I(t.pin_offset) + k * I(t.pin_pitch);
    z3::expr ty = track_y(p);
    add(k >= 0 && cx >= I(f.col_margin) && cx <= W - I(f.col_margin));
    // A pin sits on its own domain's side: 1.2 V pins left of the ThickGateOx edge (toward
    // the core rows), 3.3 V pins over it.
    if (plan.thick_oxide) add(plan.pin_domain.at(p) == kIoWell ? cx >= tgo : cx <= tgo);
    add(ty - I(f.pin_len / 2) >= I(f.col_margin) && ty + I(f.pin_len / 2) <= I(f.height - f.col_margin));
    cols.push_back(Col{cx, ty - I(f.pin_len / 2), ty + I(f.pin_len / 2), p, false, -1, -1});
  }
  label = "column spacing (M2.b, Gat.b, M1.b)";
  // M2.b between columns that share y; same-net columns either coincide or keep apart.
  const Coord m2b = r.nm("M2.b");
  for (size_t a = 0; a < cols.size(); ++a)
    for (size_t b = a + 1; b < cols.size(); ++b) {
      const Col &ca = cols[a], &cb = cols[b];
      z3::expr apart = ca.x - cb.x >= I(f.col_pitch) || cb.x - ca.x >= I(f.col_pitch);
      z3::expr ydis = ca.hi + I(m2b) <= cb.lo || cb.hi + I(m2b) <= ca.lo;
      if (ca.net == cb.net)
        add(apart || ydis || ca.x == cb.x);
      else
        add(apart || ydis);
      // Gate pads of one lane: Gat.b / M1.b between pads.
      if (ca.gate && cb.gate && ca.lane == cb.lane)
        add(row1[ca.strip] != row1[cb.strip] || ca.x - cb.x >= I(f.pad_pitch) || cb.x - ca.x >= I(f.pad_pitch) || ca.x == cb.x);
    }

  auto explain_unsat = [&]() {
    // Name the rules in one unsatisfiable core.
    z3::solver core(ctx);
    core.set(prm);
    std::vector<std::string> names;
    for (size_t i = 0; i < all.size(); ++i) {
      names.push_back(all[i].second + "#" + std::to_string(i));
      core.add(all[i].first, names.back().c_str());
    }
    std::string why;
    if (core.check() == z3::unsat) {
      z3::expr_vector uc = core.unsat_core();
      for (unsigned i = 0; i < uc.size(); ++i) {
        why += " " + uc[i].to_string();
        if (std::getenv("BSLICE_EXPLAIN")) {
          std::string n = uc[i].to_string();
          size_t h = n.find('#');
          why += " := " + all[std::stoul(n.substr(h + 1, n.size() - h - 2))].first.to_string();
        }
      }
    }
    throw Error(301, "no placement of " + plan.cell + " within " + std::to_string(max_sites) + " sites; conflict:" + why);
  };
  const bool trace = std::getenv("BSLICE_TRACE") != nullptr;
  auto check = [&](const z3::expr_vector& assumptions) {
    z3::check_result res = solver.check(assumptions);
    if (trace) std::fprintf(stderr, "bslice: solver check %u -> %d\n", assumptions.size(), static_cast<int>(res));
    if (res == z3::unknown)
      throw Error(302, "solver stopped at its count limit (rlimit " + std::to_string(lim.rlimit) + ")");
    return res == z3::sat;
  };
  // Least width: from any placement, tighten the site count until it fails. Then least
  // Metal2 length at that width, by bisection. Each check is bounded by the resource count.
  if (!check(z3::expr_vector(ctx))) explain_unsat();
  z3::model m = solver.get_model();
  int best_sites = static_cast<int>(m.eval(sites, true).get_numeral_int64());
  for (;;) {
    z3::expr_vector a(ctx);
    a.push_back(sites < best_sites);
    if (!check(a)) break;
    m = solver.get_model();
    best_sites = static_cast<int>(m.eval(sites, true).get_numeral_int64());
  }
  add(sites == best_sites);
  if (!check(z3::expr_vector(ctx))) explain_unsat();
  m = solver.get_model();
  int64_t hi_len = m.eval(m2len, true).get_numeral_int64(), lo_len = 0;
  for (int step = 0; step < lim.length_steps && lo_len < hi_len; ++step) {
    int64_t mid = lo_len + (hi_len - lo_len) / 2;
    z3::expr_vector a(ctx);
    a.push_back(m2len <= ctx.int_val(mid));
    if (check(a)) {
      m = solver.get_model();
      hi_len = m.eval(m2len, true).get_numeral_int64();
    } else {
      lo_len = mid + 1;
    }
  }
  auto val = [&](const z3::expr& e) { return static_cast<Coord>(m.eval(e, true).get_numeral_int64()); };
  Placement pl;
  pl.sites = static_cast<int>(val(sites));
  pl.width = pl.sites * t.site_width;
  for (size_t i = 0; i < ns; ++i) {
    pl.strip_lane.push_back(lane_in_row(plan.strips[i].lane, m.eval(row1[i], true).is_true() ? 1 : 0));
    pl.strip_x.push_back(val(x[i]));
    pl.strip_flip.push_back(m.eval(fl[i], true).is_true());
  }
  pl.tgo_x = val(tgo);
  pl.lv_nwell_x1 = val(lvnw);
  pl.hv_nwell_x0 = val(hvnw);
  for (auto& n : plan.signal_nets) pl.track_y[n] = val(track_y(n));
  for (auto& p : plan.pins) pl.pin_x[p] = t.pin_offset + val(pink.at(p)) * t.pin_pitch;
  pl.m2_length = val(m2len);
  return pl;
}

}  // namespace bs
