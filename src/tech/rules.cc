#include "tech/rules.h"

#include <cctype>
#include <fstream>
#include <sstream>

#include "core/error.h"

namespace bs {

Coord Rules::nm(const std::string& rule_id) const {
  std::string key = rule_id;
  for (char& c : key)
    if (c == '.') c = '_';
  auto it = values.find(key);
  // The kit file states Metal2..Metal5 as "Mn" and Via2..Via4 as "Vn".
  if (it == values.end() && key.size() > 2 && (key[0] == 'M' || key[0] == 'V') && key[1] >= '2' && key[1] <= '5' &&
      key[2] == '_')
    it = values.find(std::string(1, key[0]) + "n" + key.substr(2));
  if (it == values.end()) throw Error(103, "rule " + rule_id + " not found in " + source);
  return nm_from_um(it->second);
}

Coord Rules::area_nm2(const std::string& rule_id) const {
  // nm() scales by 1e3; an area scales by 1e6, so undo one factor with the exact value.
  std::string key = rule_id;
  for (char& c : key)
    if (c == '.') c = '_';
  (void)nm(rule_id);  // same lookup and error as a length rule
  auto it = values.find(key);
  if (it == values.end()) it = values.find(std::string(1, key[0]) + "n" + key.substr(2));
  return static_cast<Coord>(it->second * 1e6 + 0.5);
}

Rules read_rules(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error(104, "cannot read kit rule file " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  const std::string text = ss.str();
  size_t start = text.find("\"drc_rules\"");
  if (start == std::string::npos) throw Error(105, "no drc_rules object in " + path);
  Rules r;
  r.source = path;
  // Scan "key": value pairs; values that are not plain numbers are skipped.
  size_t i = text.find('{', start);
  while (i != std::string::npos && i < text.size()) {
    size_t q0 = text.find('"', i);
    if (q0 == std::string::npos) break;
    size_t q1 = text.find('"', q0 + 1);
    if (q1 == std::string::npos) break;
    std::string key = text.substr(q0 + 1, q1 - q0 - 1);
    size_t colon = q1 + 1;
    while (colon < text.size() && std::isspace(static_cast<unsigned char>(text[colon]))) ++colon;
    if (colon >= text.size() || text[colon] != ':') {
      i = q1 + 1;
      continue;
    }
    size_t v = colon + 1;
    while (v < text.size() && std::isspace(static_cast<unsigned char>(text[v]))) ++v;
    size_t e = v;
    while (e < text.size() && (std::isdigit(static_cast<unsigned char>(text[e])) || text[e] == '.' || text[e] == '-' ||
                               text[e] == 'e' || text[e] == 'E' || text[e] == '+'))
      ++e;
    if (e > v) {
      try {
        r.values[key] = std::stod(text.substr(v, e - v));
      } catch (...) {
      }
    }
    i = e > v ? e : v + 1;
  }
  if (r.values.empty()) throw Error(106, "no numeric rules in " + path);
  return r;
}

}  // namespace bs
