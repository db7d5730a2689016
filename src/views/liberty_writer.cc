#include "views/liberty_writer.h"

#include "core/error.h"
#include "core/format.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace bs {
namespace {

std::string g5(double v) { return fmt("%.5g", v); }

std::string list(const std::vector<double>& v) {
  std::string s = "\"";
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + g5(v[i]);
  return s + "\"";
}

std::string values(const CharData& c, const CharArc& a, const std::string& t, const char* indent) {
  std::string s = std::string(indent) + "values ( \\\n";
  for (size_t i = 0; i < c.slews_ns.size(); ++i) {
    std::vector<double> row;
    for (size_t j = 0; j < c.loads_pf.size(); ++j) row.push_back(c.at(a, t, i, j));
    s += std::string(indent) + "  " + list(row) + (i + 1 < c.slews_ns.size() ? ", \\\n" : " \\\n");
  }
  return s + indent + ");\n";
}

// A check's table over index_c: rows of constrained slews, or one row (a pulse width).
std::string check_values(const CharData& c, const CharCheck& k, const std::string& t, const char* indent) {
  const std::vector<double>& v = k.tables.at(t);
  const size_t n = c.constraint_slews_ns.size(), rows = v.size() / n;
  std::string s = std::string(indent) + "values ( \\\n";
  for (size_t i = 0; i < rows; ++i)
    s += std::string(indent) + "  " + list(std::vector<double>(v.begin() + i * n, v.begin() + (i + 1) * n)) + (i + 1 < rows ? ", \\\n" : " \\\n");
  return s + indent + ");\n";
}

// The timing groups of the checks on `pin` (the constrained pin: setup and hold on the data,
// the pulse width on the enable).
std::string check_groups(const CharData& c, const std::string& pin) {
  std::string s;
  for (const CharCheck& k : c.checks) {
    if (k.pin != pin) continue;
    const bool pulse = k.type == "min_pulse_width";
    s += "      timing () {\n        related_pin : \"" + k.related + "\";\n        timing_type : " + k.type + ";\n";
    for (const char* t : {"rise_constraint", "fall_constraint"}) {
      if (!k.tables.count(t)) continue;
      s += std::string("        ") + t + (pulse ? " (mpw_template) {\n" : " (constraint_template) {\n") + check_values(c, k, t, "          ") + "        }\n";
    }
    s += "      }\n";
  }
  return s;
}

// File name without folders: the views must not depend on where the repository lies.
std::string base_name(const std::string& p) { return p.substr(p.find_last_of('/') + 1); }

// A .char input state ("A=0,B=1") as a Liberty condition ("!A&B").
std::string condition(const std::string& state) {
  std::string out, item;
  std::istringstream ss(state);
  while (std::getline(ss, item, ',')) {
    const size_t eq = item.find('=');
    out += (out.empty() ? "" : "&") + std::string(item.substr(eq + 1) == "0" ? "!" : "") + item.substr(0, eq);
  }
  return out;
}

// The spec's range of a domain, the same in every corner's file (the cell is rated for the
// whole range; each file's own voltages are in its voltage_map).
std::string range(const CharData& c, const std::string& domain) {
  const auto& [lo, hi] = c.supply_range_v.at(domain);
  return "(" + g5(lo) + ", " + g5(hi) + ")";
}

}  // namespace

double max_transition_ns(const CharData& c) { return std::min(c.limits.at("max_transition"), c.slews_ns.back()); }

double max_capacitance_pf(const CharData& c, const Recipe& r, const std::string& pin) {
  const double tmax = max_transition_ns(c);
  double cap = std::min(c.limits.at("max_capacitance"), c.loads_pf.back());
  for (const RecipeArc& ra : r.arcs) {
    if (ra.pin != pin) continue;
    const CharArc& a = *c.arc(ra.related, ra.pin);
    for (const char* t : {"rise_transition", "fall_transition"})
      for (size_t i = 0; i < c.slews_ns.size(); ++i) {
        if (c.at(a, t, i, 0) > tmax)
          throw Error(529, c.path + ": " + ra.related + "->" + pin + " " + t + " is " + g5(c.at(a, t, i, 0)) + " ns at the least load, over max_transition " + g5(tmax) + " ns");
        for (size_t j = 1; j < c.loads_pf.size(); ++j) {
          const double t0 = c.at(a, t, i, j - 1), t1 = c.at(a, t, i, j);
          if (t1 <= tmax) continue;
          // First segment where the transition passes tmax: the load where it does.
          const double l0 = c.loads_pf[j - 1], l1 = c.loads_pf[j];
          cap = std::min(cap, l0 + (l1 - l0) * (tmax - t0) / (t1 - t0));
          break;
        }
      }
  }
  // Down to 4 significant digits: the written value never claims more than the tables allow.
  const double scale = std::pow(10.0, 3 - std::floor(std::log10(cap)));
  return std::floor(cap * scale) / scale;
}

double cell_leakage_nw(const CharData& c) {
  double sum = 0;
  for (const auto& [when, nw] : c.leakage_nw) sum += nw;
  return sum / c.leakage_nw.size();
}

std::string liberty_text(const CharData& c, const Recipe& r, double area_um2) {
  std::ostringstream o;
  const std::string lib = c.cell + "_" + c.corner;
  o << "/* " << c.cell << " at " << c.corner << " (" << c.process << ", VDD " << g5(c.vdd) << " V, VDDH " << g5(c.vddh)
    << " V, " << g5(c.temp) << " C).\n   Tables from ngspice on the extracted netlist; written by bslice from " << base_name(c.path)
    << " and " << base_name(r.path) << ". */\n";
  o << "library (" << lib << ") {\n";
  o << "  delay_model : table_lookup;\n  technology (cmos);\n";
  o << "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n";
  o << "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n";
  o << "  nom_process : 1;\n  nom_voltage : " << g5(c.vdd) << ";\n  nom_temperature : " << g5(c.temp) << ";\n";
  o << "  operating_conditions (" << c.corner << ") {\n    process : 1;\n    voltage : " << g5(c.vdd)
    << ";\n    temperature : " << g5(c.temp) << ";\n  }\n  default_operating_conditions : " << c.corner << ";\n";
  o << "  voltage_map (VDD, " << g5(c.vdd) << ");\n  voltage_map (VDDH, " << g5(c.vddh) << ");\n  voltage_map (VSS, 0);\n";
  o << "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n";
  o << "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n";
  o << "  slew_lower_threshold_pct_rise : 10;\n  slew_lower_threshold_pct_fall : 10;\n";
  o << "  slew_upper_threshold_pct_rise : 90;\n  slew_upper_threshold_pct_fall : 90;\n  slew_derate_from_library : 1;\n";
  o << "  default_max_transition : " << g5(max_transition_ns(c)) << ";\n";
  o << "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
    << "    variable_2 : total_output_net_capacitance;\n    index_1 (" << list(c.slews_ns) << ");\n    index_2 ("
    << list(c.loads_pf) << ");\n  }\n";
  bool power = true;
  for (const CharArc& a : c.arcs) power &= a.tables.count("rise_power") && a.tables.count("fall_power");
  if (power)
    o << "  power_lut_template (energy_template) {\n    variable_1 : input_transition_time;\n"
      << "    variable_2 : total_output_net_capacitance;\n    index_1 (" << list(c.slews_ns) << ");\n    index_2 ("
      << list(c.loads_pf) << ");\n  }\n";
  if (!c.checks.empty())
    o << "  lu_table_template (constraint_template) {\n    variable_1 : constrained_pin_transition;\n"
      << "    variable_2 : related_pin_transition;\n    index_1 (" << list(c.constraint_slews_ns) << ");\n    index_2 ("
      << list(c.constraint_slews_ns) << ");\n  }\n  lu_table_template (mpw_template) {\n"
      << "    variable_1 : constrained_pin_transition;\n    index_1 (" << list(c.constraint_slews_ns) << ");\n  }\n";
  o << "  cell (" << c.cell << ") {\n    area : " << g5(area_um2) << ";\n    dont_touch : true;\n    dont_use : true;\n";
  const bool ls = r.level_shifter != "none";
  const std::string out_domain = r.pin(r.outputs().front())->domain;
  const std::string in_domain = r.level_shifter == "LH" ? "VDD" : "VDDH";
  if (ls) {
    o << "    is_level_shifter : true;\n    level_shifter_type : " << r.level_shifter << ";\n";
    o << "    input_voltage_range " << range(c, in_domain) << ";\n";
    o << "    output_voltage_range " << range(c, out_domain) << ";\n";
  }
  for (const RecipePin& p : r.pins) {
    if (p.direction != "power" && p.direction != "ground") continue;
    o << "    pg_pin (" << p.name << ") {\n      voltage_name : " << p.name << ";\n      pg_type : primary_"
      << (p.direction == "power" ? "power" : "ground") << ";\n";
    // The slice's Metal1 rails carry VDD (the template), as the core rows' do.
    if (p.name == "VDD") o << "      std_cell_main_rail : true;\n";
    o << "    }\n";
  }
  o << "    cell_leakage_power : " << g5(cell_leakage_nw(c)) << ";\n";
  for (const auto& [when, nw] : c.leakage_nw)
    o << "    leakage_power () {\n      when : \"" << condition(when) << "\";\n      value : " << g5(nw) << ";\n    }\n";
  // The outputs are undefined when any supply is off: their own first, then the others.
  std::string power_down = "!" + out_domain;
  for (const RecipePin& p : r.pins)
    if (p.direction == "power" && p.name != out_domain) power_down += " + !" + p.name;
  power_down += " + VSS";
  for (const RecipePin& p : r.pins) {
    if (p.direction == "input") {
      o << "    pin (" << p.name << ") {\n      direction : input;\n";
      if (r.kind == "latch" && p.name == r.latch.enable) o << "      clock : true;\n";
      o << "      capacitance : " << g5(c.pin_cap_pf.at(p.name)) << ";\n      related_power_pin : " << p.domain
        << ";\n      related_ground_pin : VSS;\n";
      // A level shifter's data pins are those of the domain it shifts from (a latch's clock
      // swings in the output's domain and is not shifted).
      if (ls && p.domain == in_domain)
        o << "      level_shifter_data_pin : true;\n      input_signal_level : " << p.domain << ";\n      input_voltage_range "
          << range(c, p.domain) << ";\n";
      o << check_groups(c, p.name) << "    }\n";
    } else if (p.direction == "output") {
      o << "    pin (" << p.name << ") {\n      direction : output;\n      function : \"" << r.functions.at(p.name).text
        << "\";\n      related_power_pin : " << p.domain << ";\n      related_ground_pin : VSS;\n      power_down_function : \""
        << power_down << "\";\n";
      if (ls) o << "      output_voltage_range " << range(c, p.domain) << ";\n";
      o << "      max_capacitance : " << g5(max_capacitance_pf(c, r, p.name)) << ";\n";
      for (const RecipeArc& ra : r.arcs) {
        if (ra.pin != p.name) continue;
        const CharArc& a = *c.arc(ra.related, ra.pin);
        o << "      timing () {\n        related_pin : \"" << a.related << "\";\n        timing_sense : " << a.sense
          << ";\n        timing_type : " << ra.type << ";\n";
        for (const char* t : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
          o << "        " << t << " (delay_template) {\n" << values(c, a, t, "          ") << "        }\n";
        o << "      }\n";
      }
      if (power)
        for (const RecipeArc& ra : r.arcs) {
          if (ra.pin != p.name) continue;
          const CharArc& a = *c.arc(ra.related, ra.pin);
          o << "      internal_power () {\n        related_pin : \"" << a.related << "\";\n";
          for (const char* t : {"rise_power", "fall_power"})
            o << "        " << t << " (energy_template) {\n" << values(c, a, t, "          ") << "        }\n";
          o << "      }\n";
        }
      o << "    }\n";
    }
  }
  if (r.kind == "latch")
    o << "    latch (IQ, IQN) {\n      enable : \"" << r.latch.enable << "\";\n      data_in : \"" << r.latch.data_in << "\";\n    }\n";
  o << "  }\n}\n";
  return o.str();
}

}  // namespace bs
