#include "tech/recipe.h"

#include <algorithm>

#include "core/error.h"
#include "core/number.h"
#include "tech/kv_lines.h"

namespace bs {
namespace {

const std::vector<std::string> kKeys = {"cell", "kind", "level_shifter", "pin", "function", "slews_ns", "loads_pf",
                                        "latch", "max_sites", "nmos_finger_max_um", "strip"};
const std::vector<std::string> kRepeated = {"pin", "function", "strip"};
const std::vector<std::string> kRequired = {"cell", "kind", "level_shifter", "pin", "function", "slews_ns", "loads_pf"};
// Kinds the recipe format knows; the first two are built today.
const std::vector<std::string> kKinds = {"combinational", "latch", "clock_gate", "clock_mux"};
// The template's supplies: rails VSS and VDD on Metal1, VDDH on its Metal3 track.
const std::vector<std::pair<std::string, std::string>> kSupplies = {{"VDD", "power"}, {"VDDH", "power"}, {"VSS", "ground"}};

bool has(const std::vector<std::string>& v, const std::string& x) { return std::find(v.begin(), v.end(), x) != v.end(); }

using Line = KvLine;

std::string at(const std::string& path, const Line& l) { return path + ":" + std::to_string(l.no) + ": key '" + l.key + "'"; }

std::vector<double> numbers(const std::string& path, const Line& l) {
  std::vector<double> v;
  for (const std::string& w : l.words) {
    double x = 0;
    if (!parse_number(w, x) || !(x > 0)) throw Error(230, at(path, l) + ": '" + w + "' is not a positive number");
    if (!v.empty() && x <= v.back()) throw Error(231, at(path, l) + ": values must increase");
    v.push_back(x);
  }
  if (v.size() < 2) throw Error(232, at(path, l) + ": needs at least two values");
  return v;
}

}  // namespace

std::vector<std::string> Recipe::inputs() const {
  std::vector<std::string> v;
  for (const RecipePin& p : pins)
    if (p.direction == "input") v.push_back(p.name);
  return v;
}

std::vector<std::string> Recipe::outputs() const {
  std::vector<std::string> v;
  for (const RecipePin& p : pins)
    if (p.direction == "output") v.push_back(p.name);
  return v;
}

std::vector<std::string> Recipe::signals() const {
  std::vector<std::string> v;
  for (const RecipePin& p : pins)
    if (p.direction == "input" || p.direction == "output") v.push_back(p.name);
  return v;
}

const RecipePin* Recipe::pin(const std::string& name) const {
  for (const RecipePin& p : pins)
    if (p.name == name) return &p;
  return nullptr;
}

std::string Recipe::where(const std::string& key) const {
  auto it = lines.find(key);
  return path + ":" + std::to_string(it == lines.end() ? 0 : it->second) + ": key '" + key + "'";
}

Recipe read_recipe(const std::string& path, const std::string& cell) {
  std::vector<Line> lines;
  if (!read_kv_lines(path, lines)) throw Error(220, "cannot read recipe " + path + " of cell " + cell);
  Recipe r;
  r.path = path;
  for (const Line& l : lines) {
    if (!has(kKeys, l.key)) throw Error(221, at(path, l) + ": unknown key");
    if (l.words.empty()) throw Error(222, at(path, l) + ": no value");
    if (r.lines.count(l.key) && !has(kRepeated, l.key))
      throw Error(223, at(path, l) + ": given twice (first on line " + std::to_string(r.lines[l.key]) + ")");
    r.lines.emplace(l.key, l.no);
  }
  for (const std::string& k : kRequired)
    if (!r.lines.count(k)) throw Error(224, path + ": missing key '" + k + "'");

  std::vector<const Line*> functions;
  for (const Line& l : lines) {
    const auto& w = l.words;
    if (l.key == "cell") {
      r.cell = w[0];
      if (w.size() != 1 || r.cell != cell) throw Error(225, at(path, l) + ": names '" + r.cell + "', the cell asked for is '" + cell + "'");
    } else if (l.key == "kind") {
      r.kind = w[0];
      if (w.size() != 1 || !has(kKinds, r.kind)) throw Error(226, at(path, l) + ": '" + r.kind + "' is not combinational, latch, clock_gate or clock_mux");
      if (r.kind != "combinational" && r.kind != "latch")
        throw Error(227, at(path, l) + ": kind '" + r.kind + "' is not built yet (combinational and latch are)");
    } else if (l.key == "level_shifter") {
      r.level_shifter = w[0];
      if (w.size() != 1 || (r.level_shifter != "LH" && r.level_shifter != "HL" && r.level_shifter != "none"))
        throw Error(228, at(path, l) + ": '" + r.level_shifter + "' is not LH, HL or none");
    } else if (l.key == "pin") {
      RecipePin p;
      p.name = w[0];
      p.line = l.no;
      p.direction = w.size() > 1 ? w[1] : "";
      if (r.pin(p.name)) throw Error(229, at(path, l) + ": pin " + p.name + " given twice");
      if (p.direction == "input" || p.direction == "output") {
        if (w.size() != 3 || (w[2] != "VDD" && w[2] != "VDDH"))
          throw Error(233, at(path, l) + ": a signal pin is 'pin NAME input|output VDD|VDDH'");
        p.domain = w[2];
        if (p.name == "VDD" || p.name == "VDDH" || p.name == "VSS")
          throw Error(234, at(path, l) + ": " + p.name + " is a supply of the template, not a signal");
      } else if (p.direction == "power" || p.direction == "ground") {
        auto s = std::find(kSupplies.begin(), kSupplies.end(), std::make_pair(p.name, p.direction));
        if (w.size() != 2 || s == kSupplies.end())
          throw Error(235, at(path, l) + ": the template's supplies are VDD and VDDH (power) and VSS (ground)");
        p.domain = p.name;
      } else {
        throw Error(236, at(path, l) + ": direction '" + p.direction + "' is not input, output, power or ground");
      }
      r.pins.push_back(p);
    } else if (l.key == "function") {
      functions.push_back(&l);
    } else if (l.key == "latch") {
      if (w.size() != 4 || w[0] != "enable" || w[2] != "data_in")
        throw Error(252, at(path, l) + ": a latch is 'latch enable PIN data_in PIN'");
      r.latch = {w[1], w[3]};
    } else if (l.key == "slews_ns") {
      r.slews_ns = numbers(path, l);
    } else if (l.key == "loads_pf") {
      r.loads_pf = numbers(path, l);
    } else if (l.key == "max_sites") {
      try {
        r.max_sites = std::stoi(w[0]);
      } catch (const std::exception&) {
        r.max_sites = 0;
      }
      if (w.size() != 1 || r.max_sites < 1 || std::to_string(r.max_sites) != w[0])
        throw Error(237, at(path, l) + ": '" + w[0] + "' is not a whole number of sites");
    } else if (l.key == "strip") {
      r.strips.push_back({l.no, w});
    } else if (l.key == "nmos_finger_max_um") {
      double v = 0;
      if (w.size() != 1 || !parse_number(w[0], v) || !(v > 0)) throw Error(238, at(path, l) + ": '" + w[0] + "' is not a width in um");
      r.nmos_finger_max = nm_from_um(v);
    }
  }
  for (const auto& [name, dir] : kSupplies)
    if (!r.pin(name)) throw Error(239, r.where("pin") + ": the template's supply " + name + " (" + dir + ") is not listed");
  if (r.inputs().empty() || r.outputs().empty()) throw Error(240, r.where("pin") + ": a cell needs an input and an output pin");

  const std::vector<std::string> ins = r.inputs();
  const bool latch = r.kind == "latch";
  if (latch != r.lines.count("latch"))
    throw Error(253, latch ? r.where("kind") + ": kind latch needs a 'latch enable PIN data_in PIN' line"
                           : r.where("latch") + ": a latch line in a cell of kind " + r.kind);
  if (latch) {
    for (const std::string& p : {r.latch.enable, r.latch.data_in})
      if (!has(ins, p)) throw Error(254, r.where("latch") + ": " + p + " is not an input pin");
    if (r.latch.enable == r.latch.data_in) throw Error(257, r.where("latch") + ": enable and data_in are one pin");
    if (ins.size() != 2) throw Error(255, r.where("latch") + ": a latch's inputs are its enable and data_in pins only");
  }
  // A latch's outputs are functions of its state (IQ, IQN), a combinational cell's of its inputs.
  const std::vector<std::string> vars = latch ? std::vector<std::string>{"IQ", "IQN"} : ins;
  for (const Line* l : functions) {
    const std::string out = l->words[0];
    const RecipePin* p = r.pin(out);
    if (!p || p->direction != "output") throw Error(241, at(path, *l) + ": " + out + " is not an output pin");
    if (r.functions.count(out)) throw Error(242, at(path, *l) + ": a second function for " + out);
    std::string expr;
    for (size_t k = 1; k < l->words.size(); ++k) expr += (k > 1 ? " " : "") + l->words[k];
    Logic fn;
    try {
      fn = parse_logic(expr);
    } catch (const std::invalid_argument& e) {
      throw Error(243, at(path, *l) + ": " + e.what());
    }
    for (const std::string& v : fn.vars)
      if (!has(vars, v))
        throw Error(244, at(path, *l) + ": " + v + " in the function of " + out +
                             (latch ? " is not the latch's state IQ or IQN" : " is not an input pin"));
    r.functions.emplace(out, fn);
  }
  for (const std::string& out : r.outputs())
    if (!r.functions.count(out)) throw Error(245, r.where("function") + ": output " + out + " has no function");

  // A latch: per output, the data arc (transparent: the enable held high; its sense from the
  // function of IQ, with IQN = !IQ) and the enable's rising_edge arc; the data checked against
  // the enable's falling edge, the enable's high pulse width.
  for (const std::string& out : latch ? r.outputs() : std::vector<std::string>{}) {
    const Logic& fn = r.functions.at(out);
    const std::vector<std::string> state = {"IQ", "IQN"};
    const int f0 = fn.eval(state, 2u), f1 = fn.eval(state, 1u);
    if (f0 == f1) throw Error(256, r.where("function") + ": output " + out + " of a latch depends on neither IQ nor IQN");
    r.arcs.push_back({r.latch.data_in, out, f1 > f0 ? "positive_unate" : "negative_unate", {{r.latch.enable, 1}}});
    r.arcs.push_back({r.latch.enable, out, "non_unate", {}, "rising_edge"});
  }
  if (latch)
    r.checks = {{"setup_falling", r.latch.data_in, r.latch.enable},
                {"hold_falling", r.latch.data_in, r.latch.enable},
                {"min_pulse_width", r.latch.enable, r.latch.enable}};
  // Arcs: for each output and input, the assignments of the other inputs under which the
  // input changes the output. Unate inputs give one arc, held at the first such assignment.
  for (const std::string& out : latch ? std::vector<std::string>{} : r.outputs()) {
    const Logic& fn = r.functions.at(out);
    for (size_t k = 0; k < ins.size(); ++k) {
      bool pos = false, neg = false;
      unsigned first = 0;
      for (unsigned bits = 0; bits < (1u << ins.size()); ++bits) {
        if (bits >> k & 1u) continue;
        const int f0 = fn.eval(ins, bits), f1 = fn.eval(ins, bits | (1u << k));
        if (f0 == f1) continue;
        if (!pos && !neg) first = bits;
        (f1 > f0 ? pos : neg) = true;
      }
      if (pos && neg)
        throw Error(248, r.where("function") + ": the function of " + out + " is binate in " + ins[k] +
                             " (a non-unate arc is not built yet)");
      if (!pos && !neg) continue;
      RecipeArc a{ins[k], out, pos ? "positive_unate" : "negative_unate", {}};
      for (size_t j = 0; j < ins.size(); ++j)
        if (j != k) a.when.push_back({ins[j], static_cast<int>(first >> j & 1u)});
      r.arcs.push_back(a);
    }
  }
  for (const std::string& out : r.outputs())
    if (std::none_of(r.arcs.begin(), r.arcs.end(), [&](const RecipeArc& a) { return a.pin == out; }))
      throw Error(249, r.where("function") + ": output " + out + " depends on no input");

  // Level shifter: LH takes VDD inputs to VDDH outputs, HL the other way.
  if (r.level_shifter != "none") {
    const std::string from = r.level_shifter == "LH" ? "VDD" : "VDDH", to = r.level_shifter == "LH" ? "VDDH" : "VDD";
    bool any_from = false;
    for (const RecipePin& p : r.pins) {
      if (p.direction == "output" && p.domain != to)
        throw Error(250, path + ":" + std::to_string(p.line) + ": key 'pin': output " + p.name + " of an " + r.level_shifter +
                             " level shifter must be on " + to);
      any_from |= p.direction == "input" && p.domain == from;
    }
    if (!any_from) throw Error(251, r.where("level_shifter") + ": an " + r.level_shifter + " level shifter needs an input on " + from);
  }
  return r;
}

void check_recipe_ports(const Recipe& r, const Subckt& sc) {
  for (const RecipePin& p : r.pins)
    if (std::find(sc.ports.begin(), sc.ports.end(), p.name) == sc.ports.end())
      throw Error(246, r.path + ":" + std::to_string(p.line) + ": key 'pin': " + p.name + " is not a port of subckt " + sc.name +
                           " (" + sc.path + ":" + std::to_string(sc.line) + ")");
  for (const std::string& port : sc.ports)
    if (!r.pin(port))
      throw Error(247, sc.path + ":" + std::to_string(sc.line) + ": port " + port + " of subckt " + sc.name +
                           " is not in the recipe " + r.path + " (key 'pin')");
  // The cell's port order is the recipe's pin order: the LEF, Liberty, Verilog model and every
  // positional instance (the block, the benches) take it, and the LVS step holds a schematic's
  // .SUBCKT line to it (flow/lvs.py). A schematic in another order is another cell's.
  std::string want, got;
  for (const RecipePin& p : r.pins) want += (want.empty() ? "" : " ") + p.name;
  for (const std::string& port : sc.ports) got += (got.empty() ? "" : " ") + port;
  if (want != got)
    throw Error(258, sc.path + ":" + std::to_string(sc.line) + ": subckt " + sc.name + " lists its ports " + got +
                         ", the recipe's pin lines " + want + " (" + r.where("pin") + "): the port order is the recipe's");
}

}  // namespace bs
