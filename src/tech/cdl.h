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

// Parses SPICE numbers with suffixes (u, n, p, m, f, k); returns metres-free value in um.
double parse_spice_um(const std::string& text);

// Returns subcircuit `cell` from `path`. Throws BS-201 (file), BS-202..206 (a line it cannot
// parse, with its line number) or BS-207 (no such subcircuit).
Subckt read_cdl(const std::string& path, const std::string& cell);

}  // namespace bs
