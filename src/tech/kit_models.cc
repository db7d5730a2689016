#include "tech/kit_models.h"

#include <fstream>
#include <regex>

#include "core/error.h"

namespace bs {
namespace {

struct Pending {
  int line = 0;
  Coord l_min[2] = {0, 0}, l_max[2] = {0, 0};  // [nmos, pmos]
  Coord w_min = 0, w_max = 0;
};

void read_file(const std::string& path, KitModels& out) {
  std::ifstream f(path);
  if (!f) throw Error(140, "nokit: cannot read kit model file " + path, true);
  static const std::regex range(R"(^\*.*\b([LW])\s*=\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*um\s*(nmos|pmos)?)");
  static const std::regex model(R"(^\.model\s+sg13g2_(\w+)_psp\b)", std::regex::icase);
  Pending p;
  bool in_header = false;
  const size_t before = out.devices.size();
  std::string line;
  int no = 0;
  while (std::getline(f, line)) {
    ++no;
    if (line.find("Valid range for model") != std::string::npos) {
      p = Pending{};
      p.line = no;
      in_header = true;
    }
    std::smatch m;
    if (in_header && line.rfind("*", 0) == 0 && std::regex_search(line, m, range)) {
      const Coord lo = nm_from_um(std::stod(m[2])), hi = nm_from_um(std::stod(m[3]));
      if (m[1] == "W") {
        p.w_min = lo;
        p.w_max = hi;
      } else {
        for (int t = 0; t < 2; ++t)
          if (!m[4].matched || (m[4] == "nmos") == (t == 0)) {
            p.l_min[t] = lo;
            p.l_max[t] = hi;
          }
      }
    } else if (std::regex_search(line, m, model)) {
      const std::string x = m[1];
      const int t = x.find("pmos") != std::string::npos ? 1 : 0;
      if (!in_header || p.w_max == 0 || p.l_max[t] == 0)
        throw Error(141, "nokit: " + path + ":" + std::to_string(no) + ": model sg13g2_" + x +
                             "_psp has no complete \"Valid range for model\" header before it", true);
      out.devices["sg13_" + x] = ModelRange{"sg13_" + x, p.l_min[t], p.l_max[t], p.w_min, p.w_max, path, p.line};
      in_header = false;
    }
  }
  if (out.devices.size() == before) throw Error(142, "nokit: no MOS model in kit model file " + path, true);
}

}  // namespace

KitModels read_kit_models(const std::string& models_dir) {
  KitModels k;
  for (const char* f : {"sg13g2_moslv_parm.lib", "sg13g2_moshv_parm.lib"}) read_file(models_dir + "/" + f, k);
  return k;
}

}  // namespace bs
