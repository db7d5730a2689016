#include "tech/netlist_check.h"

#include <map>

#include "core/error.h"
#include "core/format.h"

namespace bs {
namespace {

std::string um3(Coord nm) { return fmt("%.3f", um(nm)); }

}  // namespace

void check_netlist(const Subckt& sc, const KitModels& models, const std::set<std::string>& supplies) {
  for (const Device& d : sc.devices) {
    const std::string at = sc.path + ":" + std::to_string(d.line) + ": " + d.name;
    const ModelRange* m = models.find(d.model);
    if (!m) {
      std::string known;
      for (const auto& [name, range] : models.devices) known += " " + name;
      throw Error(210, at + ": model " + d.model + " is not a kit device (kit MOS:" + known + ")");
    }
    const std::string from = " (valid range of " + d.model + ": " + m->file + ":" + std::to_string(m->line) + ")";
    const Coord wf = d.w / d.ng;
    if (wf * d.ng != d.w || wf < m->w_min || wf > m->w_max)
      throw Error(211, at + ": finger width " + um3(wf) + " um (w " + um3(d.w) + " um / ng " + std::to_string(d.ng) + ") is outside " +
                           um3(m->w_min) + " - " + um3(m->w_max) + " um" + from);
    if (d.l < m->l_min || d.l > m->l_max)
      throw Error(212, at + ": length l = " + um3(d.l) + " um is outside " + um3(m->l_min) + " - " + um3(m->l_max) + " um" + from);
  }
  std::map<std::string, int> terminals;
  for (const std::string& p : sc.ports) terminals[p] += 1;
  for (const Device& d : sc.devices)
    for (const std::string* n : {&d.d, &d.g, &d.s, &d.b}) terminals[*n] += 1;
  for (const Device& d : sc.devices)
    for (const std::string* n : {&d.d, &d.g, &d.s})
      if (terminals[*n] == 1)
        throw Error(213, sc.path + ":" + std::to_string(d.line) + ": " + d.name + ": net " + *n +
                             " has a single terminal (nothing else connects to it)");
  for (const std::string& p : sc.ports)
    if (terminals[p] == 1 && !supplies.count(p))
      throw Error(214, sc.path + ":" + std::to_string(sc.line) + ": signal port " + p + " of " + sc.name + " connects to no device");
}

}  // namespace bs
