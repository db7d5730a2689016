#include "views/datasheet.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "core/format.h"
#include "views/liberty_writer.h"
#include "views/verilog_writer.h"

namespace bs {
namespace {
std::string f3(double v) { return fmt("%.3f", v); }
std::string volts(const std::string& domain) { return domain == "VDDH" ? "3.3 V" : domain == "VDD" ? "1.2 V" : "0 V"; }
}  // namespace

std::string datasheet_text(const SlicePlan& plan, const Placement& pl, const Recipe& r, const std::vector<CharData>& corners,
                           const std::vector<BenchSummary>& bench, const std::vector<SoaSummary>& soa) {
  const SliceTemplate& t = plan.tmpl;
  std::ostringstream o;
  std::string funcs;
  for (const std::string& out : r.outputs()) funcs += (funcs.empty() ? "" : ", ") + out + " = " + r.functions.at(out).text;
  o << "# " << plan.cell << "\n\n";
  // A latch says what its state follows.
  if (r.kind == "latch") funcs += " (latch: IQ follows " + r.latch.data_in + " while " + r.latch.enable + " is high)";
  if (r.level_shifter == "none")
    o << "Slice (" << r.kind << "); " << funcs << ". One bit per slice.\n\n";
  else
    o << "Level shifter slice (" << r.level_shifter << ", " << r.kind << "), " << (r.level_shifter == "LH" ? "1.2 V (VDD) in, 3.3 V (VDDH) out" : "3.3 V (VDDH) in, 1.2 V (VDD) out")
      << "; " << funcs << ". One bit per slice.\n\n";
  // The template by file name: the datasheet is committed and must not name this machine's folders.
  o << "## Template (" << std::filesystem::path(t.path).filename().string() << ")\n\n| item | value |\n|---|---|\n";
  o << "| pitch | " << f3(um(t.pitch)) << " um = " << t.rows << " rows of " << f3(um(t.row_height)) << " um |\n";
  o << "| width | " << pl.sites << " sites of " << f3(um(t.site_width)) << " um = " << f3(um(pl.width)) << " um |\n";
  o << "| width / lower bound | " << pl.sites << " / " << plan.bound_sites << " sites = " << fmt("%.2f", double(pl.sites) / plan.bound_sites)
    << " (bound: wells, ThickGateOx and the busiest lane regions packed in two rows; proven least at the solver's model) |\n";
  o << "| area | " << f3(um(pl.width) * um(t.pitch)) << " um2 |\n";
  o << "| rails | Metal1, " << f3(um(t.rail_width)) << " um: VSS at y=0 and y=" << f3(um(t.pitch)) << ", VDD at y="
    << f3(um(t.pitch / 2)) << " |\n";
  o << "| VDDH | Metal3 track at y=" << f3(um(t.vddh_y)) << ", " << f3(um(t.vddh_width)) << " um wide, full width |\n";
  o << "| pins | signals on Metal2 tracks x = " << f3(um(t.pin_offset)) << " + k x " << f3(um(t.pin_pitch)) << " um |\n";
  if (plan.io_well)
    o << "| NWell gap | " << f3(um(t.nwell_gap)) << " um between the 1.2 V and the 3.3 V NWell (NW.b1); "
      << (t.hv_nwell_edge == 0 ? std::string("the 3.3 V NWell runs to the right edge and merges with the mirrored neighbour's (both VDDH)")
                               : "3.3 V NWell " + f3(um(t.hv_nwell_edge)) + " um from the right edge (NW.b to the mirrored neighbour's)")
      << " |\n";
  else
    o << "| NWell gap | no 3.3 V NWell (no PMOS body is VDDH); the 1.2 V NWell ends at least " << f3(um(t.nwell_gap - t.hv_nwell_edge))
      << " um from the right edge, " << f3(um(t.nwell_gap)) << " um (NW.b1) from a mirrored neighbour's 3.3 V NWell |\n";
  o << "| taps | ptap1 under both VSS rails, ntap1 under VDD (1.2 V NWell)"
    << (plan.io_well ? " and one in the 3.3 V NWell (to VDDH)" : "") << " |\n";
  o << "| abutment | stacked slices R0 (VSS shared); side by side mirrored (MY); left edge faces 1.2 V core rows; "
       "the column runs the core's full height: no core cell directly above or below a slice (their row-edge "
       "taps would overlap ours) |\n\n";
  o << "## Pins\n\n| pin | direction | domain | layer |\n|---|---|---|---|\n";
  for (const RecipePin& p : r.pins) {
    if (p.direction == "input" || p.direction == "output")
      o << "| " << p.name << " | " << p.direction << " | " << p.domain << " " << volts(p.domain) << " | Metal2 at x=" << f3(um(pl.pin_x.at(p.name))) << " |\n";
    else
      o << "| " << p.name << " | " << p.direction << " | " << volts(p.domain) << " | "
        << (p.name == "VDDH" ? "Metal3 track" : p.name == "VSS" ? "Metal1 rails" : "Metal1 rail") << " |\n";
  }
  if (!corners.empty()) {
    // The same in every corner's file (check_char demands them; the spec is one file).
    const CharData& c = corners.front();
    o << "\n## Ratings (spec/signoff.toml, the same in every corner's Liberty)\n\n| item | value |\n|---|---|\n";
    for (const auto& [domain, lim] : c.supply_range_v)
      o << "| " << domain << " operating range | " << fmt("%g", lim.first) << " .. " << fmt("%g", lim.second) << " V |\n";
    o << "| max transition | " << fmt("%g", max_transition_ns(c)) << " ns (spec limit " << fmt("%g", c.limits.at("max_transition"))
      << " ns, table's last slew " << fmt("%g", c.slews_ns.back()) << " ns) |\n";
  }
  o << "\n## Devices (schematic " << plan.cell << ", fingers as drawn)\n\n| device | model | W um | L um | fingers | d g s |\n|---|---|---|---|---|---|\n";
  for (const Device& d : plan.devices)
    o << "| " << d.name << " | " << d.model << " | " << f3(um(d.w)) << " | " << f3(um(d.l)) << " | " << d.ng << " | " << d.d
      << " " << d.g << " " << d.s << " |\n";
  for (const CharData& c : corners) {
    o << "\n## Timing, " << c.corner << " (" << c.process << ", " << c.vdd << " V / " << c.vddh << " V, " << c.temp << " C)\n\n";
    for (const CharArc& a : c.arcs) {
      ModelDelay md = model_delay(c, a);
      o << (&a == &c.arcs.front() ? "" : " ") << a.related << "->" << a.pin << " at input slew " << c.slews_ns[md.slew_index] << " ns, load " << c.loads_pf[md.load_index]
        << " pF: rise " << f3(md.rise_ns) << " ns, fall " << f3(md.fall_ns) << " ns.";
    }
    // A latch's checks at the middle of index_c (both slews), and its pulse width there.
    const size_t m = c.constraint_slews_ns.size() / 2;
    for (const CharCheck& k : c.checks) {
      if (k.type == "min_pulse_width") {
        o << " Least " << k.pin << " high pulse (" << k.type << ") at slew " << c.constraint_slews_ns[m] << " ns: "
          << f3(k.tables.at("rise_constraint")[m]) << " ns.";
        continue;
      }
      o << " " << k.type << " of " << k.pin << " against " << k.related << " at slews " << c.constraint_slews_ns[m] << " ns: " << k.pin
        << " rising " << f3(c.constraint_at(k, "rise_constraint", m, m)) << " ns, falling " << f3(c.constraint_at(k, "fall_constraint", m, m))
        << " ns.";
    }
    for (const std::string& in : r.inputs()) o << " Input capacitance of " << in << ": " << c.pin_cap_pf.at(in) * 1000 << " fF.";
    for (auto& [w, nw] : c.leakage_nw) o << " Leakage " << w << ": " << nw << " nW.";
    o << " Cell leakage (mean of the states): " << fmt("%.5g", cell_leakage_nw(c)) << " nW.";
    for (const std::string& out : r.outputs())
      o << " max_capacitance of " << out << ": " << fmt("%.4g", max_capacitance_pf(c, r, out)) << " pF (transition within "
        << fmt("%g", max_transition_ns(c)) << " ns).";
    o << "\n";
  }
  if (!bench.empty()) {
    o << "\n## Independent bench (flow/liberty_bench.py): worst Liberty / simulated ratio per entry type\n\n"
         "Its own decks and measurement code, at each table's index corners and one interior point; it fails a value "
         "beyond 5 % (2 ps for timing)"
      << (r.kind == "latch" ? "; a latch's setup, hold and pulse width against its own capture boundary, each within the "
                              "window flow/liberty_bench.py states (the ratio is the Liberty's value over the boundary)"
                            : "")
      << ".\n\n| entry |";
    for (const BenchSummary& b : bench) o << " " << b.corner << " |";
    o << "\n|---|";
    for (size_t k = 0; k < bench.size(); ++k) o << "---|";
    o << "\n";
    for (const std::string& e : kBenchEntries) {
      std::string row;
      bool any = false;
      for (const BenchSummary& b : bench) {
        auto it = std::find_if(b.worst.begin(), b.worst.end(), [&](const auto& w) { return w.first == e; });
        any |= it != b.worst.end();
        row += " " + (it == b.worst.end() ? std::string("-") : fmt("%.4f", it->second)) + " |";
      }
      if (any) o << "| " << e << " |" << row << "\n";
    }
  }
  for (const SoaSummary& s : soa) {
    std::string temps;
    for (double tc : s.temps_c) temps += (temps.empty() ? "" : " and ") + fmt("%g", tc) + " C";
    o << "\n## Safe operating area (flow/soa_check.py; limits: spec/signoff.toml [soa])\n\n"
         "Extracted netlist, " << s.process << ", VDD " << fmt("%g", s.vdd) << " V, VDDH " << fmt("%g", s.vddh) << " V, " << temps
      << "; every input through every state twice at the Liberty's fastest slew (" << fmt("%g", s.slew_ns)
      << " ns); outputs unloaded and at the largest table load (" << fmt("%g", s.load_pf)
      << " pF). Per device the peak over time of |Vgs|, |Vgd| and |Vds|; the worst of each oxide class:\n\n"
         "| class | limit | worst device | pair | peak | margin | at |\n|---|---|---|---|---|---|---|\n";
    for (const char* ox : {"lv", "hv"}) {
      auto it = s.worst.find(ox);
      const std::string cls = std::string(ox) == "lv" ? "thin oxide (sg13_lv)" : "thick oxide (sg13_hv)";
      if (it == s.worst.end()) {
        o << "| " << cls << " | " << fmt("%g", s.limit_v.at(ox)) << " V | none in this cell | | | | |\n";
        continue;
      }
      const SoaWorst& w = it->second;
      o << "| " << cls << " | " << fmt("%g", s.limit_v.at(ox)) << " V | " << w.device << " | V" << w.pair << " | " << fmt("%.3f", w.peak_v)
        << " V | " << fmt("%+.3f", s.limit_v.at(ox) - w.peak_v) << " V | " << fmt("%g", w.temp_c) << " C, load " << fmt("%g", w.load_pf)
        << " pF |\n";
    }
  }
  return o.str();
}

}  // namespace bs
