#include "views/soa_summary.h"

#include <fstream>
#include <set>
#include <sstream>

#include "core/error.h"

namespace bs {

SoaSummary read_soa(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error(540, "cannot read safe-operating summary " + path);
  SoaSummary s;
  s.path = path;
  std::set<std::string> seen;
  std::string line;
  int no = 0;
  while (std::getline(f, line)) {
    ++no;
    std::istringstream ls(line);
    std::string k, rest;
    if (!(ls >> k) || k[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(no) + ": ";
    auto bad = [&](const std::string& form) { return Error(541, where + "`" + form + "` expected"); };
    auto ended = [&]() { return !(ls >> rest); };
    auto once = [&](const std::string& key) {
      if (!seen.insert(key).second) throw Error(543, where + key + " twice");
    };
    auto oxide = [&](const std::string& ox) {
      if (ox != "lv" && ox != "hv") throw Error(544, where + "oxide class " + ox + " is neither lv nor hv");
    };
    if (k == "cell" || k == "process") {
      once(k);
      if (!(ls >> (k == "cell" ? s.cell : s.process)) || !ended()) throw bad(k + " NAME");
    } else if (k == "supply") {
      once(k);
      if (!(ls >> s.vdd >> s.vddh) || !ended() || !(s.vdd > 0) || !(s.vddh > 0)) throw bad("supply VDD VDDH");
    } else if (k == "temperatures") {
      once(k);
      double t;
      while (ls >> t) s.temps_c.push_back(t);
      if (s.temps_c.empty() || !ls.eof()) throw bad("temperatures T...");
    } else if (k == "slew_ns" || k == "load_pf") {
      once(k);
      double& v = k == "slew_ns" ? s.slew_ns : s.load_pf;
      if (!(ls >> v) || !ended() || v < 0 || (k == "slew_ns" && !(v > 0))) throw bad(k + " VALUE");
    } else if (k == "limit") {
      std::string ox;
      double v = 0;
      if (!(ls >> ox >> v) || !ended() || !(v > 0)) throw bad("limit <lv|hv> VOLTS");
      oxide(ox);
      once("limit " + ox);
      s.limit_v[ox] = v;
    } else if (k == "worst") {
      std::string ox;
      SoaWorst w;
      if (!(ls >> ox >> w.device >> w.pair >> w.peak_v >> w.temp_c >> w.load_pf) || !ended() || w.peak_v < 0 || w.load_pf < 0)
        throw bad("worst <lv|hv> DEVICE <gs|gd|ds> PEAK_V TEMP_C LOAD_PF");
      oxide(ox);
      if (w.pair != "gs" && w.pair != "gd" && w.pair != "ds") throw Error(548, where + "pair " + w.pair + " is not gs, gd or ds");
      once("worst " + ox);
      s.worst[ox] = w;
    } else {
      throw Error(542, where + "unknown line `" + k + "`");
    }
  }
  for (const char* key : {"cell", "process", "supply", "temperatures", "slew_ns", "load_pf", "limit lv", "limit hv"})
    if (!seen.count(key)) throw Error(545, path + ": no `" + std::string(key) + "` line");
  if (s.worst.empty()) throw Error(549, path + ": no `worst` line");
  return s;
}

}  // namespace bs
