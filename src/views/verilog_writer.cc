#include "views/verilog_writer.h"

#include <algorithm>
#include <sstream>

#include "core/error.h"
#include "core/format.h"

namespace bs {
namespace {

std::string g5(double v) { return fmt("%.5g", v); }
std::string ns4(double v) { return fmt("%.4f", v); }

std::string describe_cell(const CharData& c, const Recipe& r) {
  std::string what = r.level_shifter == "LH" ? "1.2 V to 3.3 V level shifter slice" : r.level_shifter == "HL" ? "3.3 V to 1.2 V level shifter slice" : "slice";
  std::string funcs;
  for (const std::string& out : r.outputs()) funcs += (funcs.empty() ? "" : ", ") + out + " = " + r.functions.at(out).text;
  if (r.kind == "latch") what += ", a D latch transparent while " + r.latch.enable + " is high";
  return "// " + c.cell + ": " + what + ", " + funcs + ".\n";
}

// Module header: the ports, the supplies under USE_POWER_PINS.
void module_header(std::ostringstream& o, const CharData& c, const Recipe& r) {
  o << "`timescale 1ns/1ps\n`celldefine\nmodule " << c.cell << " (\n`ifdef USE_POWER_PINS\n";
  for (const RecipePin& p : r.pins)
    if (p.direction == "power" || p.direction == "ground") o << "  inout " << p.name << ",\n";
  o << "`endif\n";
  const std::vector<std::string> sig = r.signals();
  for (size_t k = 0; k < sig.size(); ++k)
    o << "  " << r.pin(sig[k])->direction << " " << sig[k] << (k + 1 < sig.size() ? ",\n" : "\n");
  o << ");\n";
}

std::string latch_text(const CharData& c, const Recipe& r) {
  const std::string& en = r.latch.enable;
  const std::string& d = r.latch.data_in;
  const ModelChecks k = model_checks(c, r);
  // The model's data path delays the data pin by -hold (0 for a hold >= 0) before the latch;
  // that agrees with the cell outside the window [close - setup, close + hold] only when the
  // window is not inverted (setup >= -hold, setup >= 0), and the specify path keeps the data
  // arc's delay only when the internal delay ends before it.
  const double late_rise = std::max(0.0, -k.hold_rise), late_fall = std::max(0.0, -k.hold_fall);
  std::string bad;
  auto need = [&](bool ok, const std::string& what) {
    if (!ok) bad += (bad.empty() ? "" : "; ") + what;
  };
  need(k.setup_rise >= late_rise && k.setup_fall >= late_fall,
       "setup (rise " + g5(k.setup_rise) + ", fall " + g5(k.setup_fall) + " ns) below max(0, -hold) (rise " + g5(late_rise) +
           ", fall " + g5(late_fall) + " ns)");
  need(k.mpw > 0, "min_pulse_width " + g5(k.mpw) + " ns is not positive");
  for (const RecipeArc& ra : r.arcs) {
    if (ra.related != d) continue;
    const ModelDelay dl = model_delay(c, *c.arc(ra.related, ra.pin));
    const bool pos = ra.sense == "positive_unate";
    // the output edge that a rising data edge causes
    const double after_rise = pos ? dl.rise_ns : dl.fall_ns, after_fall = pos ? dl.fall_ns : dl.rise_ns;
    need(late_rise < after_rise && late_fall < after_fall,
         "-hold (rise " + g5(late_rise) + ", fall " + g5(late_fall) + " ns) not below the " + d + " -> " + ra.pin + " delay (" +
             g5(after_rise) + ", " + g5(after_fall) + " ns)");
  }
  if (!bad.empty()) throw Error(560, c.path + ": the latch model of " + r.cell + " cannot follow its checks: " + bad);

  const std::string slew = g5(c.constraint_slews_ns[k.slew_index]);
  const size_t si = c.slews_ns.size() / 2, li = c.loads_pf.size() / 2;
  std::ostringstream o;
  o << describe_cell(c, r)
    << "// specify delays from the " << c.corner << " Liberty (cell_rise/cell_fall at input slew " << g5(c.slews_ns[si]) << " ns, load "
    << g5(c.loads_pf[li]) << " pF);\n"
    << "// timing checks from its constraint tables at " << d << " and " << en << " slew " << slew << " ns.\n";
  module_header(o, c, r);
  bool iqn = false;
  for (const std::string& out : r.outputs())
    iqn = iqn || std::count(r.functions.at(out).vars.begin(), r.functions.at(out).vars.end(), "IQN");
  o << "  // Timing checks (ns), declared once for the specify block and the procedural checks below.\n"
    << "  parameter real SETUP_RISE = " << ns4(k.setup_rise) << ";  // setup_falling, " << d << " rising\n"
    << "  parameter real SETUP_FALL = " << ns4(k.setup_fall) << ";  // setup_falling, " << d << " falling\n"
    << "  parameter real HOLD_RISE = " << ns4(k.hold_rise) << ";   // hold_falling, " << d << " rising\n"
    << "  parameter real HOLD_FALL = " << ns4(k.hold_fall) << ";   // hold_falling, " << d << " falling\n"
    << "  parameter real MPW = " << ns4(k.mpw) << ";         // min_pulse_width, " << en << " high\n"
    << "  // " << d << " reaches the cell's latch through the level converter, so a " << d << " edge up to -HOLD\n"
    << "  // before " << en << " falls (HOLD < 0) arrives after the latch closed and is not stored. The model\n"
    << "  // delays " << d << " by -HOLD (0 for HOLD >= 0) into " << d << "_late, the latch's data: an edge after\n"
    << "  // close + HOLD reaches the latch closed, one before close - SETUP (SETUP >= -HOLD) reaches it\n"
    << "  // open, as in the cell; edges in between are the checks' window, where IQ goes x. The delay\n"
    << "  // ends before the " << d << " -> Q path delay, which counts from " << d << "'s edge.\n"
    << "  localparam real LATE_RISE = HOLD_RISE < 0.0 ? -HOLD_RISE : 0.0;\n"
    << "  localparam real LATE_FALL = HOLD_FALL < 0.0 ? -HOLD_FALL : 0.0;\n"
    << "  reg IQ, notifier;\n";
  if (iqn) o << "  wire IQN;\n";
  o << "  wire " << d << "_late;\n"
    << "  real t_open, t_close;  // last " << en << " rise and fall\n"
    << "  real t_rise, t_fall;   // last " << d << " rise and fall, each noted LATE_RISE / LATE_FALL after it\n"
    << "  initial begin\n"
    << "    t_open = -1.0e9;\n    t_close = -1.0e9;\n    t_rise = -1.0e9;\n    t_fall = -1.0e9;\n"
    << "  end\n"
    << "  assign #(LATE_RISE, LATE_FALL) " << d << "_late = " << d << ";\n"
    << "  always @(" << en << " or " << d << "_late)\n"
    << "    if (" << en << " === 1'b1) IQ = " << d << "_late;\n"
    << "    else if (" << en << " !== 1'b0 && IQ !== " << d << "_late) IQ = 1'bx;\n"
    << "  // Icarus Verilog does not run the specify timing checks: these flag the same windows and\n"
    << "  // pulse, setting IQ to x as a notifier would.\n"
    << "  always @(posedge " << en << ") t_open = $realtime;\n"
    << "  always @(posedge " << d << ") t_rise <= #(LATE_RISE) $realtime;\n"
    << "  always @(negedge " << d << ") t_fall <= #(LATE_FALL) $realtime;\n"
    << "  // At the close: a " << d << " edge in [close - SETUP, close + min(HOLD, 0)] (t_rise is the last rise\n"
    << "  // no later than close + HOLD when HOLD < 0), or a high pulse of " << en << " narrower than MPW.\n"
    << "  always @(negedge " << en << ") begin\n"
    << "    t_close = $realtime;\n"
    << "    if (t_rise >= t_close - SETUP_RISE || t_fall >= t_close - SETUP_FALL || t_close - t_open < MPW)\n"
    << "      IQ <= 1'bx;\n"
    << "  end\n"
    << "  // After the close (HOLD > 0): a " << d << " edge in (close, close + HOLD].\n"
    << "  always @(posedge " << d << ") if (" << en << " === 1'b0 && $realtime - t_close <= HOLD_RISE) IQ <= 1'bx;\n"
    << "  always @(negedge " << d << ") if (" << en << " === 1'b0 && $realtime - t_close <= HOLD_FALL) IQ <= 1'bx;\n"
    << "  // A simulator that runs the timing checks flags through the notifier as well.\n"
    << "  always @(notifier) IQ <= 1'bx;\n";
  if (iqn) o << "  assign IQN = !IQ;\n";
  for (const std::string& out : r.outputs()) o << "  assign " << out << " = " << r.functions.at(out).verilog() << ";\n";
  o << "  specify\n";
  for (const RecipeArc& ra : r.arcs) {
    const ModelDelay dl = model_delay(c, *c.arc(ra.related, ra.pin));
    const std::string delays = " = (" + ns4(dl.rise_ns) + ", " + ns4(dl.fall_ns) + ");\n";
    if (ra.type == "rising_edge") {
      // the output takes the data's value (or its complement) when the enable opens
      const RecipeArc* data = nullptr;
      for (const RecipeArc& x : r.arcs)
        if (x.related == d && x.pin == ra.pin) data = &x;
      o << "    (posedge " << ra.related << " => (" << ra.pin << (data && data->sense == "negative_unate" ? " -: " : " +: ") << d << "))"
        << delays;
    } else {
      o << "    (" << ra.related << " => " << ra.pin << ")" << delays;
    }
  }
  o << "    $setuphold(negedge " << en << ", posedge " << d << ", SETUP_RISE, HOLD_RISE, notifier);\n"
    << "    $setuphold(negedge " << en << ", negedge " << d << ", SETUP_FALL, HOLD_FALL, notifier);\n"
    << "    $width(posedge " << en << ", MPW, 0, notifier);\n"
    << "  endspecify\nendmodule\n`endcelldefine\n";
  return o.str();
}

}  // namespace

ModelDelay model_delay(const CharData& c, const CharArc& a) {
  // The middle of the table: a typical slew into a typical load.
  ModelDelay d;
  d.slew_index = c.slews_ns.size() / 2;
  d.load_index = c.loads_pf.size() / 2;
  d.rise_ns = c.at(a, "cell_rise", d.slew_index, d.load_index);
  d.fall_ns = c.at(a, "cell_fall", d.slew_index, d.load_index);
  return d;
}

ModelChecks model_checks(const CharData& c, const Recipe& r) {
  // The middle of the constraint axis on both axes: typical slews of data and enable
  // (check_char has made sure every check and table is there).
  ModelChecks k;
  k.slew_index = c.constraint_slews_ns.size() / 2;
  const size_t m = k.slew_index;
  const CharCheck* setup = c.check("setup_falling", r.latch.data_in);
  const CharCheck* hold = c.check("hold_falling", r.latch.data_in);
  const CharCheck* mpw = c.check("min_pulse_width", r.latch.enable);
  k.setup_rise = c.constraint_at(*setup, "rise_constraint", m, m);
  k.setup_fall = c.constraint_at(*setup, "fall_constraint", m, m);
  k.hold_rise = c.constraint_at(*hold, "rise_constraint", m, m);
  k.hold_fall = c.constraint_at(*hold, "fall_constraint", m, m);
  k.mpw = mpw->tables.at("rise_constraint")[m];
  return k;
}

std::string verilog_text(const CharData& c, const Recipe& r) {
  if (r.kind == "latch") return latch_text(c, r);
  std::ostringstream o;
  const size_t si = c.slews_ns.size() / 2, li = c.loads_pf.size() / 2;
  o << describe_cell(c, r) << "// specify delays from the " << c.corner << " Liberty (cell_rise/cell_fall at input slew "
    << g5(c.slews_ns[si]) << " ns, load " << g5(c.loads_pf[li]) << " pF).\n";
  module_header(o, c, r);
  for (const std::string& out : r.outputs()) o << "  assign " << out << " = " << r.functions.at(out).verilog() << ";\n";
  o << "  specify\n";
  for (const RecipeArc& ra : r.arcs) {
    ModelDelay d = model_delay(c, *c.arc(ra.related, ra.pin));
    o << "    (" << ra.related << " => " << ra.pin << ") = (" << ns4(d.rise_ns) << ", " << ns4(d.fall_ns) << ");\n";
  }
  o << "  endspecify\nendmodule\n`endcelldefine\n";
  return o.str();
}

}  // namespace bs
