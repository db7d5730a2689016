#include "check/geom_check.h"

#include <boost/polygon/polygon.hpp>
#include <map>

namespace bs {
namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace {

// Coordinates doubled so that half a rule is always a whole unit.
using PolySet = gtl::polygon_90_set_data<long long>;
using Poly = gtl::polygon_90_with_holes_data<long long>;
using Rect = gtl::rectangle_data<long long>;

Rect rect2(const Box& b) { return Rect(2 * b.x0, 2 * b.y0, 2 * b.x1, 2 * b.y1); }

Point centre_of(const PolySet& s) {
  Rect r;
  gtl::extents(r, s);
  return Point{(gtl::xl(r) + gtl::xh(r)) / 4, (gtl::yl(r) + gtl::yh(r)) / 4};
}

struct LayerRule {
  Layer layer;
  const char* name;
  const char* width_id;
  const char* space_id;
};

const LayerRule kLayerRules[] = {
    {lay::Activ, "Activ", "Act.a", "Act.b"},     {lay::GatPoly, "GatPoly", "Gat.a", "Gat.b"},
    {lay::Cont, "Cont", "Cnt.a", "Cnt.b"},       {lay::Metal1, "Metal1", "M1.a", "M1.b"},
    {lay::Via1, "Via1", "V1.a", "V1.b"},         {lay::Metal2, "Metal2", "M2.a", "M2.b"},
    {lay::Via2, "Via2", "V2.a", "V2.b"},         {lay::Metal3, "Metal3", "M3.a", "M3.b"},
    {lay::pSD, "pSD", "pSD.a", "pSD.b"},         {lay::NWell, "NWell", "NW.a", "NW.b"},
    {lay::ThickGateOx, "ThickGateOx", "TGO.f", "TGO.e"},
};

const Layer kConductors[] = {lay::GatPoly, lay::Metal1, lay::Via1, lay::Metal2, lay::Via2, lay::Metal3};

}  // namespace

std::vector<Violation> check_cell(const Cell& cell, const Rules& rules, const NeighbourWell* right) {
  std::vector<Violation> out;
  for (const LayerRule& lr : kLayerRules) {
    PolySet all;
    for (const Shape& s : cell.shapes)
      if (s.layer == lr.layer) all.insert(rect2(s.box));
    if (all.empty()) continue;
    const long long w2 = 2 * rules.nm(lr.width_id), s2 = 2 * rules.nm(lr.space_id);
    // Width: what an opening by just under half the width removes is too narrow.
    PolySet opened = all;
    gtl::shrink(opened, w2 / 2 - 1, w2 / 2 - 1, w2 / 2 - 1, w2 / 2 - 1);
    gtl::bloat(opened, w2 / 2 - 1, w2 / 2 - 1, w2 / 2 - 1, w2 / 2 - 1);
    PolySet thin = all - opened;
    if (!thin.empty())
      out.push_back(Violation{lr.width_id, std::string(lr.name) + " narrower than " + lr.width_id, centre_of(thin)});
    // Space: merged polygons grown by half the space must not overlap.
    std::vector<Poly> polys;
    all.get(polys);
    std::vector<PolySet> grown(polys.size());
    for (size_t i = 0; i < polys.size(); ++i) {
      grown[i].insert(polys[i]);
      gtl::bloat(grown[i], s2 / 2, s2 / 2, s2 / 2, s2 / 2);
    }
    for (size_t i = 0; i < polys.size(); ++i)
      for (size_t j = i + 1; j < polys.size(); ++j) {
        PolySet both = grown[i] & grown[j];
        if (!both.empty())
          out.push_back(Violation{lr.space_id, std::string(lr.name) + " space below " + lr.space_id, centre_of(both)});
      }
  }
  // NW.b1: NWells of different nets.
  {
    std::map<std::string, PolySet> wells;
    for (const Shape& s : cell.shapes)
      if (s.layer == lay::NWell) wells[s.net].insert(rect2(s.box));
    const long long g2 = 2 * rules.nm("NW.b1");
    if (right) wells[right->net].insert(rect2(Box{right->x0, right->y0, right->x0 + Coord(g2), right->y1}));
    for (auto i = wells.begin(); i != wells.end(); ++i)
      for (auto j = std::next(i); j != wells.end(); ++j) {
        PolySet a = i->second, b = j->second;
        gtl::bloat(a, g2 / 2, g2 / 2, g2 / 2, g2 / 2);
        gtl::bloat(b, g2 / 2, g2 / 2, g2 / 2, g2 / 2);
        PolySet both = a & b;
        if (!both.empty())
          out.push_back(Violation{"NW.b1", "NWell of " + i->first + " closer than NW.b1 to NWell of " + j->first,
                                  centre_of(both)});
      }
  }
  // Cont enclosure: every Cont inside Activ shrunk by Cnt.c or inside GatPoly shrunk by
  // Cnt.d. A Cont not covered by Activ and GatPoly together breaks Cnt.g; one that is
  // covered but too near the edge breaks Cnt.c (on Activ) or Cnt.d (on GatPoly only).
  // Enclosure is tested against the merged layer, so abutting Activ boxes count as one.
  {
    PolySet act, poly;
    for (const Shape& s : cell.shapes) {
      if (s.layer == lay::Activ) act.insert(rect2(s.box));
      if (s.layer == lay::GatPoly) poly.insert(rect2(s.box));
    }
    PolySet act_in = act, poly_in = poly;
    const long long c2 = 2 * rules.nm("Cnt.c"), d2 = 2 * rules.nm("Cnt.d");
    gtl::shrink(act_in, c2, c2, c2, c2);
    gtl::shrink(poly_in, d2, d2, d2, d2);
    for (const Shape& s : cell.shapes) {
      if (!(s.layer == lay::Cont)) continue;
      PolySet cnt;
      cnt.insert(rect2(s.box));
      PolySet out_act = cnt - act_in, out_poly = cnt - poly_in;
      if (out_act.empty() || out_poly.empty()) continue;
      const Point at{s.box.cx(), s.box.cy()};
      PolySet uncovered = cnt - act - poly, on_act = cnt & act;
      if (!uncovered.empty())
        out.push_back(Violation{"Cnt.g", "Cont not within Activ or GatPoly", at});
      else if (!on_act.empty())
        out.push_back(Violation{"Cnt.c", "Activ encloses Cont by less than Cnt.c", at});
      else
        out.push_back(Violation{"Cnt.d", "GatPoly encloses Cont by less than Cnt.d", at});
    }
  }
  // Shorts: shapes of different nets touching on one conductor layer.
  for (const Layer& l : kConductors) {
    std::map<std::string, PolySet> by_net;
    for (const Shape& s : cell.shapes)
      if (s.layer == l && !s.net.empty()) by_net[s.net].insert(rect2(s.box));
    for (auto i = by_net.begin(); i != by_net.end(); ++i)
      for (auto j = std::next(i); j != by_net.end(); ++j) {
        PolySet a = i->second;
        gtl::bloat(a, 1, 1, 1, 1);  // touching counts
        PolySet both = a & j->second;
        if (!both.empty())
          out.push_back(Violation{"short", "layer " + std::to_string(l.layer) + ": " + i->first + " touches " + j->first,
                                  centre_of(both)});
      }
  }
  return out;
}

}  // namespace bs
