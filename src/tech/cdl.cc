#include "tech/cdl.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "core/error.h"
#include "core/number.h"

namespace bs {

const Device& Subckt::device(const std::string& n) const {
  for (const Device& d : devices)
    if (d.name == n) return d;
  throw Error(209, "subckt " + name + " has no device " + n);
}

double parse_spice_um(const std::string& text) {
  std::string t = text;
  std::transform(t.begin(), t.end(), t.begin(), [](unsigned char c) { return std::tolower(c); });
  // The number, read whole, then a scale factor alone: "0.9u" or "9e-7", never "0.9ux".
  const size_t cut = t.find_first_not_of("0123456789+-.e");
  size_t num_end = cut == std::string::npos ? t.size() : cut;
  // "1e-6" keeps its exponent; a trailing 'e' before a scale ("1eu") is no number.
  double v = 0;
  if (!parse_number(t.substr(0, num_end), v)) throw std::invalid_argument(text);
  const std::string suf = t.substr(num_end);
  static const std::pair<const char*, double> kScale[] = {{"", 1.0},    {"meg", 1e6},  {"k", 1e3},   {"m", 1e-3},
                                                          {"u", 1e-6},  {"n", 1e-9},   {"p", 1e-12}, {"f", 1e-15}};
  for (const auto& [name, scale_to_m] : kScale)
    if (suf == name) return v * scale_to_m * 1e6;
  throw std::invalid_argument(text);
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
    // The instance parameters: w, l, ng (or nf) and m, each once, each value read whole. A
    // word of another form or another parameter is refused: drawn as if absent, it would
    // make a layout of another circuit than the one written.
    std::string kvp;
    std::vector<std::string> given;
    int m = 1;
    while (ls >> kvp) {
      size_t eq = kvp.find('=');
      if (eq == std::string::npos || eq == 0)
        throw Error(215, path + ":" + std::to_string(no) + ": device " + d.name + ": '" + kvp + "' is not a PARAMETER=VALUE word");
      std::string k = kvp.substr(0, eq), v = kvp.substr(eq + 1);
      std::transform(k.begin(), k.end(), k.begin(), [](unsigned char c) { return std::tolower(c); });
      if (k != "w" && k != "l" && k != "ng" && k != "nf" && k != "m")
        throw Error(208, path + ":" + std::to_string(no) + ": device " + d.name + ": unknown parameter '" + k + "' (w, l, ng or nf, m)");
      const std::string key = k == "nf" ? "ng" : k;
      if (std::find(given.begin(), given.end(), key) != given.end())
        throw Error(216, path + ":" + std::to_string(no) + ": device " + d.name + ": parameter '" + k + "' given twice");
      given.push_back(key);
      bool ok = true;
      try {
        if (k == "w") d.w = nm_from_um(parse_spice_um(v));
        else if (k == "l") d.l = nm_from_um(parse_spice_um(v));
        else ok = parse_whole(v, key == "ng" ? d.ng : m);
      } catch (const std::exception&) {
        ok = false;
      }
      if (!ok) throw Error(204, path + ":" + std::to_string(no) + ": bad value " + kvp);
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
