#include "views/char_data.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/number.h"

namespace bs {

const CharArc* CharData::arc(const std::string& related, const std::string& pin) const {
  for (const CharArc& a : arcs)
    if (a.related == related && a.pin == pin) return &a;
  return nullptr;
}

const CharCheck* CharData::check(const std::string& type, const std::string& pin) const {
  for (const CharCheck& k : checks)
    if (k.type == type && k.pin == pin) return &k;
  return nullptr;
}

CharData read_char(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error(510, "cannot read characterisation file " + path);
  CharData c;
  c.path = path;
  std::set<std::string> seen;  // what a file gives once: a key, a pin's capacitance, a table
  std::string line;
  int no = 0;
  while (std::getline(f, line)) {
    ++no;
    std::istringstream ls(line);
    std::string k;
    if (!(ls >> k) || k[0] == '#') continue;
    std::vector<std::string> w;
    for (std::string x; ls >> x;) w.push_back(x);
    const std::string at = path + ":" + std::to_string(no) + ": key '" + k + "'";
    // Every value is read whole (core/number.h): a garbled one stops the run, never reads
    // as 0 or as its numeric prefix.
    auto num = [&](const std::string& word) {
      double v = 0;
      if (!parse_number(word, v)) throw Error(511, at + ": '" + word + "' is not a number");
      return v;
    };
    auto nums = [&](size_t from) {
      std::vector<double> v;
      for (size_t i = from; i < w.size(); ++i) v.push_back(num(w[i]));
      return v;
    };
    // `lo`..`hi` values after the key, else the line's form is wrong.
    auto form = [&](size_t lo, size_t hi, const std::string& text) {
      if (w.size() < lo || w.size() > hi)
        throw Error(557, at + ": " + std::to_string(w.size()) + " values, the line is `" + text + "`");
    };
    auto once = [&](const std::string& what) {
      if (!seen.insert(what).second) throw Error(559, at + ": " + what + " given twice");
    };
    const size_t many = static_cast<size_t>(-1);
    if (k == "cell" || k == "corner" || k == "process") {
      form(1, 1, k + " NAME");
      once(k);
      (k == "cell" ? c.cell : k == "corner" ? c.corner : c.process) = w[0];
    } else if (k == "vdd" || k == "vddh" || k == "temp") {
      form(1, 1, k + " VALUE");
      once(k);
      (k == "vdd" ? c.vdd : k == "vddh" ? c.vddh : c.temp) = num(w[0]);
    } else if (k == "index_1" || k == "index_2" || k == "index_c") {
      form(1, many, k + " VALUES");
      once(k);
      (k == "index_1" ? c.slews_ns : k == "index_2" ? c.loads_pf : c.constraint_slews_ns) = nums(0);
    } else if (k == "arc") {
      form(3, 5, "arc RELATED PIN SENSE [SIDE_INPUTS] [rising_edge]");
      CharArc a;
      a.related = w[0], a.pin = w[1], a.sense = w[2];
      once("arc " + a.related + " " + a.pin);
      // Then the side inputs ("B=1,C=0") and the timing type, each optional.
      for (size_t i = 3; i < w.size(); ++i) {
        if (w[i].find('=') != std::string::npos) a.when = w[i];
        else if (w[i] == "rising_edge") a.type = w[i];
        else throw Error(550, path + ":" + std::to_string(no) + ": arc " + a.related + " " + a.pin + ": '" + w[i] + "' is neither side inputs nor rising_edge");
      }
      c.arcs.push_back(a);
    } else if (k == "check") {
      if (w.size() < 5 || (w[0] != "setup_falling" && w[0] != "hold_falling" && w[0] != "min_pulse_width") ||
          (w[3] != "rise_constraint" && w[3] != "fall_constraint"))
        throw Error(551, path + ":" + std::to_string(no) + ": a check is 'check setup_falling|hold_falling|min_pulse_width PIN RELATED rise_constraint|fall_constraint VALUES'");
      const std::string &type = w[0], &pin = w[1], &related = w[2], &table = w[3];
      once("check " + type + " " + pin + " " + table);
      auto it = std::find_if(c.checks.begin(), c.checks.end(), [&](const CharCheck& x) { return x.type == type && x.pin == pin; });
      if (it == c.checks.end()) it = c.checks.insert(c.checks.end(), CharCheck{type, pin, related, {}});
      it->tables[table] = nums(4);
    } else if (k == "table") {
      form(2, many, "table NAME VALUES");
      if (c.arcs.empty()) throw Error(512, path + ":" + std::to_string(no) + ": table " + w[0] + " before any arc line");
      once("table " + w[0] + " of arc " + c.arcs.back().related + " " + c.arcs.back().pin);
      c.arcs.back().tables[w[0]] = nums(1);
    } else if (k == "pin_cap") {
      form(2, 2, "pin_cap PIN PF");
      once("pin_cap " + w[0]);
      c.pin_cap_pf[w[0]] = num(w[1]);
    } else if (k == "leakage") {
      form(2, 2, "leakage STATE NW");
      once("leakage " + w[0]);
      c.leakage_nw.push_back({w[0], num(w[1])});
    } else if (k == "range") {
      form(3, 3, "range DOMAIN MIN MAX");
      once("range " + w[0]);
      const std::vector<double> v = nums(1);
      if (!(v[0] > 0 && v[0] < v[1]))
        throw Error(526, path + ":" + std::to_string(no) + ": range " + w[0] + " needs min < max, both > 0");
      c.supply_range_v[w[0]] = {v[0], v[1]};
    } else if (k == "limit") {
      form(2, 2, "limit NAME VALUE");
      once("limit " + w[0]);
      c.limits[w[0]] = num(w[1]);
    } else {
      throw Error(558, at + ": unknown key (the .char keys: cell corner process vdd vddh temp index_1 index_2 index_c arc table check pin_cap leakage range limit)");
    }
  }
  if (c.cell.empty() || c.corner.empty()) throw Error(513, path + ": missing cell or corner");
  if (c.slews_ns.empty() || c.loads_pf.empty()) throw Error(514, path + ": missing index_1 or index_2");
  if (c.arcs.empty()) throw Error(515, path + ": no arc");
  for (const CharArc& a : c.arcs) {
    for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
      if (!a.tables.count(t)) throw Error(516, path + ": arc " + a.related + " " + a.pin + " has no table " + t);
    for (auto& [n, v] : a.tables)
      if (v.size() != c.slews_ns.size() * c.loads_pf.size())
        throw Error(517, path + ": arc " + a.related + " " + a.pin + " table " + n + " has " + std::to_string(v.size()) + " values");
  }
  for (const CharCheck& k : c.checks) {
    const size_t n = c.constraint_slews_ns.size(), want = k.type == "min_pulse_width" ? n : n * n;
    for (auto& [t, v] : k.tables)
      if (n == 0 || v.size() != want)
        throw Error(552, path + ": check " + k.type + " " + k.pin + " " + t + " has " + std::to_string(v.size()) + " values, index_c " +
                             std::to_string(n) + " gives " + std::to_string(want));
  }
  if (c.vdd <= 0 || c.vddh <= 0) throw Error(518, path + ": missing vdd or vddh");
  return c;
}

std::string state_text(const Recipe& r, unsigned bits) {
  std::string s;
  const std::vector<std::string> ins = r.inputs();
  for (size_t k = 0; k < ins.size(); ++k) s += (k ? "," : "") + ins[k] + "=" + std::to_string(bits >> k & 1u);
  return s;
}

std::vector<std::string> leakage_states(const Recipe& r) {
  std::vector<std::string> v;
  if (r.kind != "latch") {
    for (unsigned bits = 0; bits < (1u << r.inputs().size()); ++bits) v.push_back(state_text(r, bits));
    return v;
  }
  // Inputs in recipe order, then the outputs, each output at its value when the latch holds q.
  for (int d = 0; d < 2; ++d)
    for (int en = 0; en < 2; ++en)
      for (int q = en ? d : 0; q <= (en ? d : 1); ++q) {
        std::map<std::string, int> val = {{r.latch.data_in, d}, {r.latch.enable, en}};
        for (const std::string& out : r.outputs()) val[out] = r.functions.at(out).eval({"IQ", "IQN"}, q ? 1u : 2u);
        std::string s;
        for (const std::string& p : r.signals()) s += (s.empty() ? "" : ",") + p + "=" + std::to_string(val.at(p));
        v.push_back(s);
      }
  return v;
}

std::vector<double> constraint_slews(const Recipe& r) {
  const auto& s = r.slews_ns;
  return {s.front(), s[s.size() / 2], s.back()};
}

void check_char(const CharData& c, const Recipe& r) {
  if (c.cell != r.cell) throw Error(519, c.path + " is for cell " + c.cell + ", not " + r.cell);
  auto same = [](const std::vector<double>& a, const std::vector<double>& b) {
    return a.size() == b.size() && std::equal(a.begin(), a.end(), b.begin(), [](double x, double y) {
             return std::fabs(x - y) <= 1e-9 * std::max(1.0, std::fabs(y));
           });
  };
  if (!same(c.slews_ns, r.slews_ns) || !same(c.loads_pf, r.loads_pf))
    throw Error(520, c.path + ": index_1/index_2 differ from the recipe's slews_ns/loads_pf (" + r.where("slews_ns") + ")");
  for (const RecipeArc& a : r.arcs) {
    const CharArc* ca = c.arc(a.related, a.pin);
    if (!ca) throw Error(521, c.path + ": no arc " + a.related + " -> " + a.pin + " (" + r.where("function") + ")");
    if (ca->sense != a.sense) throw Error(522, c.path + ": arc " + a.related + " -> " + a.pin + " is " + ca->sense + ", the function says " + a.sense);
  }
  for (const RecipeArc& a : r.arcs) {
    const CharArc* ca = c.arc(a.related, a.pin);
    if (ca->type != a.type) throw Error(553, c.path + ": arc " + a.related + " -> " + a.pin + " is " + ca->type + ", the recipe's is " + a.type);
  }
  for (const RecipeCheck& k : r.checks) {
    const CharCheck* ck = c.check(k.type, k.pin);
    const bool pulse = k.type == "min_pulse_width";
    if (!ck || ck->related != k.related || !ck->tables.count("rise_constraint") || (!pulse && !ck->tables.count("fall_constraint")))
      throw Error(554, c.path + ": no " + k.type + " check of " + k.pin + " against " + k.related + " with its " +
                           (pulse ? "rise_constraint" : "rise_constraint and fall_constraint") + " (" + r.where("latch") + ")");
  }
  if (c.checks.size() != r.checks.size() || (!r.checks.empty() && !same(c.constraint_slews_ns, constraint_slews(r))))
    throw Error(555, c.path + ": " + std::to_string(c.checks.size()) + " checks over index_c, the recipe has " + std::to_string(r.checks.size()) +
                         " over the first, middle and last of slews_ns (" + r.where("slews_ns") + ")");
  if (c.arcs.size() != r.arcs.size()) throw Error(523, c.path + ": " + std::to_string(c.arcs.size()) + " arcs, the recipe has " + std::to_string(r.arcs.size()));
  const std::vector<std::string> ins = r.inputs();
  for (const std::string& in : ins)
    if (!c.pin_cap_pf.count(in)) throw Error(524, c.path + ": no pin_cap for input " + in);
  const std::vector<std::string> states = leakage_states(r);
  for (const std::string& s : states) {
    if (std::none_of(c.leakage_nw.begin(), c.leakage_nw.end(), [&](const auto& l) { return l.first == s; }))
      throw Error(525, c.path + ": no leakage for state " + s);
  }
  if (c.leakage_nw.size() != states.size())
    throw Error(556, c.path + ": " + std::to_string(c.leakage_nw.size()) + " leakage states, the recipe has " + std::to_string(states.size()));
  for (const RecipePin& p : r.pins)
    if ((p.direction == "input" || p.direction == "output") && !c.supply_range_v.count(p.domain))
      throw Error(527, c.path + ": no `range " + p.domain + " MIN MAX` line for pin " + p.name + " (spec/signoff.toml [supply])");
  for (const char* l : {"max_transition", "max_capacitance"})
    if (!(c.limits.count(l) && c.limits.at(l) > 0))
      throw Error(528, c.path + ": no positive `limit " + std::string(l) + "` line (spec/signoff.toml [limits])");
}

}  // namespace bs
