#include "tech/slice_template.h"

#include <fstream>
#include <sstream>

#include "core/error.h"
#include "core/number.h"
#include "tech/kv_lines.h"

namespace bs {
namespace {

std::string fmt_um(Coord nm) {
  std::ostringstream o;
  o << um(nm);
  return o.str();
}

struct KeyValues {
  std::map<std::string, std::vector<std::string>> kv;
  std::string path;

  const std::vector<std::string>& get(const std::string& key) const {
    auto it = kv.find(key);
    if (it == kv.end()) throw Error(112, path + ": missing key '" + key + "'");
    return it->second;
  }
  std::string word(const std::string& key) const {
    const auto& v = get(key);
    if (v.size() != 1) throw Error(113, path + ": key '" + key + "' wants one value");
    return v[0];
  }
  Coord length(const std::string& key) const {
    std::string w = word(key);
    double v = 0;
    if (!parse_number(w, v) || v < 0) throw Error(114, path + ": key '" + key + "' is not a length in um: '" + w + "'");
    return nm_from_um(v);
  }
};

}  // namespace

KitSite read_core_site(const std::string& stdcell_lef, const std::string& tech_lef) {
  bool in_site = false, in_m2 = false, pitch = false;
  KitSite s;
  for (const std::string& path : {stdcell_lef, tech_lef}) {
  std::ifstream f(path);
  if (!f) throw Error(107, "cannot read kit LEF " + path);
  std::string line;
  while (std::getline(f, line)) {
    std::istringstream ls(line);
    std::string w;
    ls >> w;
    if (w == "SITE") {
      std::string name;
      std::string rest;
      ls >> name >> rest;
      in_site = name == "CoreSite" && rest.empty();  // the definition, not a macro's "SITE CoreSite ;"
    } else if (in_site && w == "SIZE") {
      double sw = 0, sh = 0;
      std::string by;
      ls >> sw >> by >> sh;
      s.width = nm_from_um(sw);
      s.height = nm_from_um(sh);
      in_site = false;
    } else if (w == "LAYER" || w == "END") {
      std::string name;
      ls >> name;
      in_m2 = w == "LAYER" && name == "Metal2";
    } else if (in_m2 && (w == "PITCH" || w == "OFFSET")) {
      double v = 0;
      ls >> v;
      (w == "PITCH" ? s.m2_pitch : s.m2_offset) = nm_from_um(v);
      pitch |= w == "PITCH";
    }
  }
  }
  if (s.width <= 0 || s.height <= 0) throw Error(108, "no SITE CoreSite with SIZE in " + stdcell_lef);
  // LEF's default OFFSET is 0; a Metal2 without PITCH gives no grid to put pins on.
  if (!pitch || s.m2_pitch <= 0) throw Error(109, "no LAYER Metal2 with a PITCH in " + tech_lef);
  return s;
}

SliceTemplate read_template(const std::string& path, const Rules& rules, const KitSite& site) {
  std::vector<KvLine> lines;
  if (!read_kv_lines(path, lines)) throw Error(110, "cannot read template " + path);
  KeyValues kv;
  kv.path = path;
  for (const KvLine& l : lines) {
    if (l.words.empty())
      throw Error(111, path + ":" + std::to_string(l.no) + ": key '" + l.key + "' has no value");
    if (kv.kv.count(l.key))
      throw Error(115, path + ":" + std::to_string(l.no) + ": key '" + l.key + "' given twice");
    kv.kv[l.key] = l.words;
  }

  SliceTemplate t;
  t.path = path;
  t.kit = kv.word("kit");
  if (t.kit != "ihp-sg13g2") throw Error(116, path + ": key 'kit' is '" + t.kit + "', only ihp-sg13g2 is known");
  t.pitch = kv.length("pitch_um");
  if (!parse_whole(kv.word("rows"), t.rows)) throw Error(117, path + ": key 'rows' is not an integer");
  if (t.rows != 2) throw Error(118, path + ": key 'rows' must be 2 (a slice is two core rows)");
  t.row_height = t.pitch / t.rows;
  if (t.row_height * t.rows != t.pitch || t.row_height != site.height)
    throw Error(119, path + ": key 'pitch_um' = " + fmt_um(t.pitch) + " is off the row grid: rows x CoreSite height = " +
                                   std::to_string(t.rows) + " x " + fmt_um(site.height));
  t.site_width = kv.length("site_width_um");
  if (t.site_width != site.width)
    throw Error(120, path + ": key 'site_width_um' = " + fmt_um(t.site_width) + " differs from CoreSite width " +
                                   fmt_um(site.width));
  if (kv.word("rail_layer") != "Metal1") throw Error(121, path + ": key 'rail_layer' must be Metal1");
  if (kv.word("vddh_layer") != "Metal3") throw Error(122, path + ": key 'vddh_layer' must be Metal3");
  if (kv.word("pin_layer") != "Metal2") throw Error(123, path + ": key 'pin_layer' must be Metal2");
  t.rail_width = kv.length("rail_width_um");
  if (t.rail_width < rules.nm("M1.a"))
    throw Error(124, path + ": key 'rail_width_um' below M1.a = " + fmt_um(rules.nm("M1.a")));
  t.vddh_y = kv.length("vddh_track_y_um");
  t.vddh_width = kv.length("vddh_width_um");
  if (t.vddh_width < rules.nm("M3.a"))
    throw Error(125, path + ": key 'vddh_width_um' below M3.a = " + fmt_um(rules.nm("M3.a")));
  if (t.vddh_y - t.vddh_width / 2 < 0 || t.vddh_y + t.vddh_width / 2 > t.pitch)
    throw Error(126, path + ": key 'vddh_track_y_um' puts the track outside the slice");
  t.pin_pitch = kv.length("pin_track_pitch_um");
  if (t.pin_pitch < rules.nm("M2.a") + rules.nm("M2.b"))
    throw Error(127, path + ": key 'pin_track_pitch_um' below M2.a + M2.b");
  t.pin_offset = kv.length("pin_track_offset_um");
  // The pins must lie on the router's Metal2 tracks wherever the slice is placed on the site
  // grid: the kit's Metal2 pitch divides the pin pitch and the offsets agree.
  if (t.pin_pitch % site.m2_pitch != 0 || ((t.pin_offset - site.m2_offset) % site.m2_pitch + site.m2_pitch) % site.m2_pitch != 0)
    throw Error(133, path + ": keys 'pin_track_offset_um' = " + fmt_um(t.pin_offset) + " / 'pin_track_pitch_um' = " +
                         fmt_um(t.pin_pitch) + " put the pins off the kit's Metal2 routing tracks (tech LEF PITCH " +
                         fmt_um(site.m2_pitch) + " OFFSET " + fmt_um(site.m2_offset) + ")");
  t.nwell_gap = kv.length("nwell_gap_um");
  if (t.nwell_gap < rules.nm("NW.b1"))
    throw Error(128, path + ": key 'nwell_gap_um' = " + fmt_um(t.nwell_gap) + " is below NW.b1 = " +
                                   fmt_um(rules.nm("NW.b1")));
  // The right edge only ever meets the right edge of a mirrored slice (MY, side by side) or
  // nothing (the column's outer edge). Every 3.3 V NWell is drawn to W - hv_nwell_edge and
  // is VDDH in every slice, so the two wells across that seam are one net: they either
  // touch and merge (0) or keep the same-net space NW.b between them (each side half).
  t.hv_nwell_edge = kv.length("hv_nwell_edge_um");
  if (t.hv_nwell_edge != 0 && 2 * t.hv_nwell_edge < rules.nm("NW.b"))
    throw Error(129, path + ": key 'hv_nwell_edge_um' = " + fmt_um(t.hv_nwell_edge) +
                                   " is neither 0 (the 3.3 V NWell merges with the mirrored slice's) nor at least half "
                                   "of NW.b = " + fmt_um(rules.nm("NW.b")) + " (same-net space to the mirrored slice's)");
  t.core_psd_reach = kv.length("core_psd_reach_um");
  t.signal_pitch = kv.length("signal_track_pitch_um");
  if (t.signal_pitch < rules.nm("M3.a") + rules.nm("M3.b"))
    throw Error(130, path + ": key 'signal_track_pitch_um' below M3.a + M3.b");
  t.taps = kv.get("taps");
  bool ntap = false, ptap = false;
  for (auto& s : t.taps) {
    ntap |= s == "ntap1";
    ptap |= s == "ptap1";
  }
  if (!ntap || !ptap) throw Error(131, path + ": key 'taps' must list ntap1 and ptap1");
  for (auto& [k, v] : kv.kv) {
    static const char* known[] = {"kit", "pitch_um", "rows", "site_width_um", "rail_layer", "rail_width_um",
                                  "vddh_layer", "vddh_track_y_um", "vddh_width_um", "pin_layer", "pin_track_pitch_um",
                                  "pin_track_offset_um", "nwell_gap_um", "hv_nwell_edge_um", "core_psd_reach_um", "signal_track_pitch_um",
                                  "taps"};
    bool ok = false;
    for (auto* n : known) ok |= k == n;
    if (!ok) throw Error(132, path + ": unknown key '" + k + "'");
  }
  return t;
}

}  // namespace bs
