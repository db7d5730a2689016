// Reads one subcircuit of a CDL schematic (a cell's source, written, not generated): ports and M-devices.
#pragma once
#include <string>
#include <vector>

#include "core/geom.h"

namespace bs {

struct Device {
  std::string name;   // instance name without the M prefix letter kept, e.g. "MN1"
  std::string d, g, s, b;
  std::string model;  // sg13_lv_nmos, sg13_hv_pmos, ...
  Coord w = 0;        // total width over all fingers, nm
  Coord l = 0;        // nm
  int ng = 1;         // fingers
  int line = 0;       // line of the device in the CDL file (for messages)
  bool is_pmos() const { return model.find("pmos") != std::string::npos; }
  bool is_hv() const { return model.find("_hv_") != std::string::npos; }
};

struct Subckt {
  std::string name;
  std::string path;   // the CDL file
  int line = 0;       // line of its .SUBCKT
  std::vector<std::string> ports;
  std::vector<Device> devices;
  const Device& device(const std::string& name) const;  // throws BS-209
};

// Parses a SPICE length in metres, a number read whole and then one scale factor alone
// (meg, k, m, u, n, p, f; case ignored): "0.9u" -> 0.9, "9e-7" -> 0.9. Returns um; throws
// std::invalid_argument for anything else ("0.9ux", "0.9um", "u", "1eu").
double parse_spice_um(const std::string& text);

// Returns subcircuit `cell` from `path`. Throws BS-201 (file), BS-202..206, BS-208, BS-215 or
// BS-216 (a line it cannot parse, with its line number and the device and word: a word not
// PARAMETER=VALUE, a parameter other than w, l, ng/nf, m, one given twice, a value not read
// whole) or BS-207 (no such subcircuit).
Subckt read_cdl(const std::string& path, const std::string& cell);

}  // namespace bs
