// bslice: writes the views of a boundary slice from a template, the kit, a schematic and a recipe.
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "cell/placement_file.h"
#include "cell/slice_builder.h"
#include "cell/slice_plan.h"
#include "check/geom_check.h"
#include "core/error.h"
#include "core/number.h"
#include "core/format.h"
#include "core/gds_writer.h"
#include "solve/placer.h"
#include "tech/cdl.h"
#include "tech/kit_models.h"
#include "tech/netlist_check.h"
#include "tech/recipe.h"
#include "tech/rules.h"
#include "tech/slice_template.h"
#include "views/bench_summary.h"
#include "views/char_data.h"
#include "views/datasheet.h"
#include "views/lef_writer.h"
#include "views/liberty_writer.h"
#include "views/verilog_writer.h"
#include "views/soa_summary.h"

namespace fs = std::filesystem;
using namespace bs;

namespace {

const char* kUsageText =
    "usage: bslice --template FILE --cdl FILE --recipe FILE --cell NAME --out DIR [--kit DIR]\n"
    "              [--seed N] [--dtime N] [--length-dtime N] [--placement FILE] [--char FILE]...\n"
    "              [--bench FILE]... [--soa FILE]\n"
    "       bslice --describe --template FILE --cdl FILE --recipe FILE --cell NAME [--kit DIR]\n"
    "Writes DIR/{gds,lef,cdl}/NAME.* and the solver's placement DIR/place/NAME.place, and with\n"
    "--char also DIR/lib/NAME_<corner>.lib, DIR/verilog/NAME.v and DIR/doc/NAME.md. Nothing is\n"
    "replaced unless every view is made. --placement draws a placement written before (of the\n"
    "same plan) instead of solving again. --bench: the independent bench's summary of a corner\n"
    "(flow/liberty_bench.py), restated in the datasheet; --soa: the safe-operating check's summary\n"
    "(flow/soa_check.py), restated in the datasheet (with --char).\n"
    "--dtime / --length-dtime: CP-SAT budgets (deterministic time) of the width proof and of the\n"
    "Metal2 length at that width; --length-dtime 0 keeps the width proof's placement.\n"
    "--describe checks the recipe against the schematic and the kit and prints the cell as JSON.\n";

// Files staged beside their targets and renamed only when all were written.
struct Staging {
  std::vector<std::pair<fs::path, fs::path>> files;  // tmp, final
  void text(const fs::path& target, const std::string& body) {
    fs::create_directories(target.parent_path());
    fs::path tmp = target.parent_path() / ("." + target.filename().string() + ".tmp");
    std::ofstream f(tmp, std::ios::binary | std::ios::trunc);
    f << body;
    f.close();
    if (!f) throw Error(501, "cannot write " + tmp.string());
    files.push_back({tmp, target});
  }
  void gds(const fs::path& target, const Cell& cell) {
    fs::create_directories(target.parent_path());
    fs::path tmp = target.parent_path() / ("." + target.filename().string() + ".tmp");
    std::string err;
    if (!write_gds(cell, cell.name, tmp.string(), &err)) throw Error(502, err);
    files.push_back({tmp, target});
  }
  void commit() {
    for (auto& [tmp, target] : files) fs::rename(tmp, target);
    files.clear();
  }
  ~Staging() {
    std::error_code ec;
    for (auto& [tmp, target] : files) fs::remove(tmp, ec);
  }
};

std::string json_str(const std::string& s) {
  std::string o = "\"";
  for (char c : s) {
    if (c == '"' || c == '\\') o += '\\';
    o += c;
  }
  return o + "\"";
}

std::string json_nums(const std::vector<double>& v) {
  std::string o = "[";
  for (size_t k = 0; k < v.size(); ++k) o += (k ? ", " : "") + fmt("%.9g", v[k]);
  return o + "]";
}

// The cell as the Python drivers need it (flow/cells.py reads this; it never parses a recipe).
std::string describe(const Recipe& r, const Subckt& sc) {
  std::ostringstream o;
  o << "{\n  \"cell\": " << json_str(r.cell) << ",\n  \"recipe\": " << json_str(fs::absolute(r.path).string())
    << ",\n  \"cdl\": " << json_str(fs::absolute(sc.path).string()) << ",\n  \"kind\": " << json_str(r.kind)
    << ",\n  \"level_shifter\": " << json_str(r.level_shifter) << ",\n  \"ports\": [";
  for (size_t k = 0; k < sc.ports.size(); ++k) o << (k ? ", " : "") << json_str(sc.ports[k]);
  o << "],\n  \"pins\": [";
  for (size_t k = 0; k < r.pins.size(); ++k)
    o << (k ? ", " : "") << "{\"name\": " << json_str(r.pins[k].name) << ", \"direction\": " << json_str(r.pins[k].direction)
      << ", \"domain\": " << json_str(r.pins[k].domain) << "}";
  auto names = [&](const std::vector<std::string>& v) {
    std::string s = "[";
    for (size_t k = 0; k < v.size(); ++k) s += (k ? ", " : "") + json_str(v[k]);
    return s + "]";
  };
  const std::vector<std::string> ins = r.inputs();
  o << "],\n  \"inputs\": " << names(ins) << ",\n  \"outputs\": " << names(r.outputs()) << ",\n  \"functions\": {";
  bool first = true;
  for (const std::string& out : r.outputs()) {
    const Logic& f = r.functions.at(out);
    o << (first ? "" : ", ") << json_str(out) << ": {\"expr\": " << json_str(f.text) << ", \"truth\": ";
    // A latch's output is a function of its state, not of its inputs: no truth table.
    if (r.kind == "latch") {
      o << "null}";
    } else {
      o << "[";
      for (unsigned bits = 0; bits < (1u << ins.size()); ++bits) o << (bits ? ", " : "") << f.eval(ins, bits);
      o << "]}";
    }
    first = false;
  }
  o << "},\n  \"arcs\": [";
  for (size_t k = 0; k < r.arcs.size(); ++k) {
    const RecipeArc& a = r.arcs[k];
    o << (k ? ", " : "") << "{\"related\": " << json_str(a.related) << ", \"pin\": " << json_str(a.pin)
      << ", \"sense\": " << json_str(a.sense) << ", \"type\": " << json_str(a.type) << ", \"when\": {";
    for (size_t j = 0; j < a.when.size(); ++j) o << (j ? ", " : "") << json_str(a.when[j].first) << ": " << a.when[j].second;
    o << "}}";
  }
  o << "],\n  \"latch\": ";
  if (r.kind == "latch")
    o << "{\"enable\": " << json_str(r.latch.enable) << ", \"data_in\": " << json_str(r.latch.data_in) << "}";
  else
    o << "null";
  o << ",\n  \"checks\": [";
  for (size_t k = 0; k < r.checks.size(); ++k)
    o << (k ? ", " : "") << "{\"type\": " << json_str(r.checks[k].type) << ", \"pin\": " << json_str(r.checks[k].pin)
      << ", \"related\": " << json_str(r.checks[k].related) << "}";
  o << "],\n  \"slews_ns\": " << json_nums(r.slews_ns) << ",\n  \"loads_pf\": " << json_nums(r.loads_pf) << "\n}\n";
  return o.str();
}

// The schematic with the fingers as drawn (folding may add some), pin directions from the
// recipe: the CDL view that LVS and the extraction's device count read.
std::string cdl_text(const SlicePlan& plan, const Subckt& sc, const Recipe& r) {
  std::ostringstream o;
  o << "* " << sc.name << ": written by bslice from " << fs::path(sc.path).filename().string() << " and "
    << fs::path(r.path).filename().string() << "; ng is the finger count as drawn.\n.SUBCKT " << sc.name;
  for (const std::string& p : sc.ports) o << " " << p;
  o << "\n*.PININFO";
  for (const std::string& p : sc.ports) {
    const std::string& d = r.pin(p)->direction;
    o << " " << p << ":" << (d == "input" ? "I" : d == "output" ? "O" : "B");
  }
  o << "\n";
  for (const Device& d : plan.devices)
    o << d.name << " " << d.d << " " << d.g << " " << d.s << " " << d.b << " " << d.model << " m=1 w=" << fmt("%.3f", um(d.w))
      << "u l=" << fmt("%.3f", um(d.l)) << "u ng=" << d.ng << "\n";
  o << ".ENDS\n";
  return o.str();
}

int run(int argc, char** argv) {
  std::string tmpl_path, cdl_path, recipe_path, cell, out, kit, placement_path, soa_path;
  std::vector<std::string> chars, benches;
  bool describe_only = false;
  SolverLimits lim;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto next = [&]() -> std::string {
      if (i + 1 >= argc) throw Error(901, "option " + a + " needs a value\n" + kUsageText);
      return argv[++i];
    };
    // Option values are read whole (core/number.h): "3x" is not 3.
    auto not_a = [&](const std::string& v, const char* what) {
      return Error(902, "option " + a + ": '" + v + "' is not a " + what + "\n" + kUsageText);
    };
    if (a == "--template") tmpl_path = next();
    else if (a == "--cdl") cdl_path = next();
    else if (a == "--recipe") recipe_path = next();
    else if (a == "--cell") cell = next();
    else if (a == "--out") out = next();
    else if (a == "--kit") kit = next();
    else if (a == "--seed") {
      const std::string v = next();
      if (!parse_whole(v, lim.seed)) throw not_a(v, "whole number");
    } else if (a == "--dtime" || a == "--length-dtime") {
      const std::string v = next();
      double& x = a == "--dtime" ? lim.width_dtime : lim.length_dtime;
      if (!parse_number(v, x) || x < 0) throw not_a(v, "number >= 0");
    }
    else if (a == "--char") chars.push_back(next());
    else if (a == "--bench") benches.push_back(next());
    else if (a == "--soa") soa_path = next();
    else if (a == "--placement") placement_path = next();
    else if (a == "--describe") describe_only = true;
    else if (a == "-h" || a == "--help") {
      std::cout << kUsageText;
      return 0;
    } else
      throw Error(903, "unknown option " + a + "\n" + kUsageText);
  }
  if (tmpl_path.empty() || cdl_path.empty() || recipe_path.empty() || cell.empty() || (out.empty() && !describe_only))
    throw Error(904, kUsageText);
  if (kit.empty()) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw Error(150, "nokit: PDK_ROOT is not set and --kit not given", true);
    kit = std::string(root) + "/ihp-sg13g2";
  }
  const fs::path rules_file = fs::path(kit) / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
  const fs::path stdcell_lef = fs::path(kit) / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
  const fs::path tech_lef = fs::path(kit) / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
  const fs::path models_dir = fs::path(kit) / "libs.tech/ngspice/models";
  if (!fs::exists(rules_file) || !fs::exists(stdcell_lef) || !fs::exists(tech_lef)) throw Error(151, "nokit: no SG13G2 kit at " + kit, true);

  Rules rules = read_rules(rules_file.string());
  SliceTemplate tmpl = read_template(tmpl_path, rules, read_core_site(stdcell_lef.string(), tech_lef.string()));
  KitModels models = read_kit_models(models_dir.string());
  Recipe recipe = read_recipe(recipe_path, cell);
  Subckt sc = read_cdl(cdl_path, cell);
  check_recipe_ports(recipe, sc);
  std::set<std::string> supplies;
  for (const RecipePin& p : recipe.pins)
    if (p.direction == "power" || p.direction == "ground") supplies.insert(p.name);
  check_netlist(sc, models, supplies);
  if (describe_only) {
    std::cout << describe(recipe, sc);
    return 0;
  }
  std::vector<CharData> corners;
  for (auto& c : chars) {
    corners.push_back(read_char(c));
    check_char(corners.back(), recipe);
  }
  std::vector<BenchSummary> bench;
  for (auto& b : benches) {
    bench.push_back(read_bench(b));
    if (bench.back().cell != cell) throw Error(533, b + " is the bench of " + bench.back().cell + ", not " + cell);
    if (std::none_of(corners.begin(), corners.end(), [&](const CharData& c) { return c.corner == bench.back().corner; }))
      throw Error(534, b + ": corner " + bench.back().corner + " has no --char file");
  }
  std::vector<SoaSummary> soa;
  if (!soa_path.empty()) {
    if (corners.empty()) throw Error(547, "--soa " + soa_path + " needs --char: the datasheet that restates it is written with the Liberty");
    soa.push_back(read_soa(soa_path));
    if (soa.back().cell != cell) throw Error(546, soa_path + " is the safe-operating summary of " + soa.back().cell + ", not " + cell);
  }
  SlicePlan plan = plan_slice(sc, recipe, tmpl, rules, models);
  Placement pl = placement_path.empty() ? place_slice(plan, rules, lim) : read_placement(placement_path, plan);
  Cell layout = build_slice(plan, pl, rules);
  if (std::getenv("BSLICE_TRACE"))
    for (size_t i = 0; i < plan.strips.size(); ++i)
      std::fprintf(stderr, "bslice: strip %-22s lane %d x %8.3f .. %8.3f um%s\n", plan.strips[i].name.c_str(), pl.strip_lane[i],
                   um(pl.strip_x[i]), um(pl.strip_x[i] + plan.strips[i].length), pl.strip_flip[i] ? " flipped" : "");

  const NeighbourWell mirrored{kIoWell, pl.width + tmpl.hv_nwell_edge, 0, tmpl.pitch};
  std::vector<Violation> bad = check_cell(layout, rules, &mirrored);
  if (!bad.empty()) {
    fs::path rej = fs::path(out) / "rejected" / (cell + ".gds");
    fs::create_directories(rej.parent_path());
    std::string err;
    write_gds(layout, cell, rej.string(), &err);
    std::ostringstream msg;
    msg << bad.size() << " geometry violation(s) in " << cell << "; rejected layout in " << rej.string();
    for (auto& v : bad) msg << "\n  " << v.rule << ": " << v.text << " at (" << um(v.at.x) << ", " << um(v.at.y) << ") um";
    throw Error(401, msg.str());
  }

  Staging st;
  const fs::path o(out);
  st.gds(o / "gds" / (cell + ".gds"), layout);
  st.text(o / "place" / (cell + ".place"), placement_text(plan, pl));
  std::vector<std::pair<std::string, PinInfo>> pins;
  for (const RecipePin& p : recipe.pins) {
    const bool supply = p.direction == "power" || p.direction == "ground";
    pins.push_back({p.name, PinInfo{supply ? "INOUT" : p.direction == "input" ? "INPUT" : "OUTPUT",
                                    supply ? (p.direction == "power" ? "POWER" : "GROUND") : "SIGNAL"}});
  }
  st.text(o / "lef" / (cell + ".lef"), lef_text(layout, pins));
  st.text(o / "cdl" / (cell + ".cdl"), cdl_text(plan, sc, recipe));
  const double area = um(pl.width) * um(tmpl.pitch);
  for (const CharData& c : corners) st.text(o / "lib" / (cell + "_" + c.corner + ".lib"), liberty_text(c, recipe, area));
  if (!corners.empty()) {
    // The Verilog model takes its delays from the typical corner when it is given.
    const CharData* typ = &corners.front();
    for (const CharData& c : corners)
      if (c.corner == "typ") typ = &c;
    st.text(o / "verilog" / (cell + ".v"), verilog_text(*typ, recipe));
    st.text(o / "doc" / (cell + ".md"), datasheet_text(plan, pl, recipe, corners, bench, soa));
  }
  st.commit();
  std::printf("bslice: %s %d sites (%.3f x %.3f um), lower bound %d sites (%.3f um), Metal2 columns %.3f um, %zu shapes\n",
              cell.c_str(), pl.sites, um(pl.width), um(tmpl.pitch), plan.bound_sites, um(plan.width_bound), um(pl.m2_length),
              layout.shapes.size());
  // One machine-readable line for the benchmark (flow/bench.py); dtime is the solve's CP-SAT
  // deterministic time, a count of work (0 when the placement was read, not solved).
  std::printf("bslice-stats: cell=%s devices=%zu terminals=%zu nets=%zu sites=%d bound_sites=%d dtime=%.3f m2_um=%.3f\n", cell.c_str(),
              sc.devices.size(), plan.terminals.size(), plan.signal_nets.size(), pl.sites, plan.bound_sites,
              placement_path.empty() ? pl.solver_dtime : 0.0, um(pl.m2_length));
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const Error& e) {
    std::fprintf(stderr, "%s\n", e.what());
    return e.nokit ? 3 : 2;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "BS-999: %s\n", e.what());
    return 2;
  }
}
