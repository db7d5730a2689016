#include "tech/cdl.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "core/error.h"

namespace bs {

const Device& Subckt::device(const std::string& n) const {
  for (const Device& d : devices)
    if (d.name == n) return d;
  throw Error(209, "subckt " + name + " has no device " + n);
}

double parse_spice_um(const std::string& text) {
  std::string t = text;
  std::transform(t.begin(), t.end(), t.begin(), [](unsigned char c) { return std::tolower(c); });
  size_t used = 0;
  double v = std::stod(t, &used);
  std::string suf = t.substr(used);
  double scale_to_m = 1.0;
  if (suf.empty()) scale_to_m = 1.0;
  else if (suf[0] == 'u') scale_to_m = 1e-6;
  else if (suf[0] == 'n') scale_to_m = 1e-9;
  else if (suf[0] == 'p') scale_to_m = 1e-12;
  else if (suf.rfind("meg", 0) == 0) scale_to_m = 1e6;
  else if (suf[0] == 'm') scale_to_m = 1e-3;
  else if (suf[0] == 'f') scale_to_m = 1e-15;
  else if (suf[0] == 'k') scale_to_m = 1e3;
  else throw std::invalid_argument(text);
  return v * scale_to_m * 1e6;
}

Subckt read_cdl(const std::string& path, const std::string& cell) {
  std::ifstream f(path);
  if (!f) throw Error(201, "cannot read CDL " + path);
  // Join continuation lines ("+ ...") first.
  std::vector<std::pair<int, std::string>> lines;
  std::string line;
  int lineno = 0;
  while (std::getline(f, line)) {
    ++lineno;
    if (!line.empty() && line[0] == '+' && !lines.empty()) {
      lines.back().second += " " + line.substr(1);
    } else {
      lines.push_back({lineno, line});
    }
  }
  Subckt sc;
  bool inside = false, found = false;
  for (auto& [no, text] : lines) {
    std::istringstream ls(text);
    std::string w0;
    if (!(ls >> w0)) continue;
    std::string up = w0;
    std::transform(up.begin(), up.end(), up.begin(), [](unsigned char c) { return std::toupper(c); });
    if (up == ".SUBCKT") {
      std::string name;
      ls >> name;
      if (name == cell) {
        inside = found = true;
        sc.name = name;
        sc.path = path;
        sc.line = no;
        std::string p;
        while (ls >> p) sc.ports.push_back(p);
      }
      continue;
    }
    if (up == ".ENDS") {
      inside = false;
      continue;
    }
    if (!inside || w0[0] == '*') continue;
    if (up[0] != 'M') throw Error(202, path + ":" + std::to_string(no) + ": only M devices are supported: " + text);
    Device d;
    d.name = w0;
    d.line = no;
    if (!(ls >> d.d >> d.g >> d.s >> d.b >> d.model))
      throw Error(203, path + ":" + std::to_string(no) + ": device needs d g s b model: " + text);
    std::string kvp;
    int m = 1;
    while (ls >> kvp) {
      size_t eq = kvp.find('=');
      if (eq == std::string::npos) continue;
      std::string k = kvp.substr(0, eq), v = kvp.substr(eq + 1);
      std::transform(k.begin(), k.end(), k.begin(), [](unsigned char c) { return std::tolower(c); });
      try {
        if (k == "w") d.w = nm_from_um(parse_spice_um(v));
        else if (k == "l") d.l = nm_from_um(parse_spice_um(v));
        else if (k == "ng" || k == "nf") d.ng = std::stoi(v);
        else if (k == "m") m = std::stoi(v);
      } catch (const std::exception&) {
        throw Error(204, path + ":" + std::to_string(no) + ": bad value " + kvp);
      }
    }
    if (d.w <= 0 || d.l <= 0 || d.ng < 1)
      throw Error(205, path + ":" + std::to_string(no) + ": device needs w, l and ng >= 1: " + text);
    if (m != 1) throw Error(206, path + ":" + std::to_string(no) + ": m != 1 is not supported; use ng");
    sc.devices.push_back(d);
  }
  if (!found) throw Error(207, "no subckt " + cell + " in " + path);
  return sc;
}

}  // namespace bs
