#include "cell/chains.h"

#include <algorithm>
#include <map>
#include <numeric>

namespace bs {
namespace {

struct Edge {
  int u = 0, v = 0;
  const Device* dev = nullptr;  // null for a joint added between two odd nets
  bool used = false;
};

int find(std::vector<int>& parent, int x) {
  while (parent[x] != x) x = parent[x] = parent[parent[x]];
  return x;
}

// One trail step: the edge and whether it is walked from u to v.
struct Step {
  int edge = 0;
  bool forward = true;
};

// Hierholzer's walk of an Euler circuit from `start` (every degree even); iterative.
std::vector<Step> circuit(int start, std::vector<Edge>& edges, const std::vector<std::vector<int>>& adj) {
  std::vector<size_t> next(adj.size(), 0);
  std::vector<std::pair<int, Step>> stack = {{start, Step{-1, true}}};
  std::vector<Step> out;
  while (!stack.empty()) {
    const int x = stack.back().first;
    size_t& k = next[x];
    while (k < adj[x].size() && edges[adj[x][k]].used) ++k;
    if (k == adj[x].size()) {
      if (stack.back().second.edge >= 0) out.push_back(stack.back().second);
      stack.pop_back();
      continue;
    }
    Edge& e = edges[adj[x][k]];
    e.used = true;
    const bool fwd = e.u == x;
    stack.push_back({fwd ? e.v : e.u, Step{adj[x][k], fwd}});
  }
  std::reverse(out.begin(), out.end());
  return out;
}

}  // namespace

std::vector<Chain> euler_chains(const std::vector<const Device*>& devs) {
  std::map<std::string, int> id;
  std::vector<std::string> names;
  auto net = [&](const std::string& n) {
    auto it = id.find(n);
    if (it != id.end()) return it->second;
    names.push_back(n);
    return id[n] = static_cast<int>(names.size()) - 1;
  };
  std::vector<Edge> edges;
  std::vector<const Device*> loops;
  for (const Device* d : devs) {
    if (d->ng % 2 == 0 || d->d == d->s) {
      net(d->d);
      net(d->s);
      loops.push_back(d);
    } else {
      edges.push_back(Edge{net(d->d), net(d->s), d});
    }
  }
  const int nv = static_cast<int>(names.size());
  std::vector<int> parent(nv), degree(nv, 0);
  std::iota(parent.begin(), parent.end(), 0);
  for (const Edge& e : edges) {
    parent[find(parent, e.u)] = find(parent, e.v);
    degree[e.u] += 1;
    degree[e.v] += 1;
  }
  // Per connected part (in order of first net): pair its odd nets with joints, walk it.
  std::vector<Chain> chains;
  std::vector<bool> done(nv, false);
  for (int root = 0; root < nv; ++root) {
    const int part = find(parent, root);
    if (done[part] || degree[root] == 0) continue;
    done[part] = true;
    std::vector<int> odd;
    for (int x = 0; x < nv; ++x)
      if (find(parent, x) == part && degree[x] % 2 == 1) odd.push_back(x);
    for (size_t k = 0; k + 1 < odd.size(); k += 2) edges.push_back(Edge{odd[k], odd[k + 1], nullptr});
    std::vector<std::vector<int>> adj(nv);
    for (size_t k = 0; k < edges.size(); ++k)
      if (!edges[k].used && find(parent, edges[k].u) == part) {
        adj[edges[k].u].push_back(static_cast<int>(k));
        adj[edges[k].v].push_back(static_cast<int>(k));
      }
    std::vector<Step> walk = circuit(odd.empty() ? root : odd[0], edges, adj);
    // Start right after a joint, so that every joint ends a trail.
    auto joint = std::find_if(walk.begin(), walk.end(), [&](const Step& s) { return edges[s.edge].dev == nullptr; });
    if (joint != walk.end()) std::rotate(walk.begin(), joint + 1, walk.end());
    Chain c;
    for (const Step& s : walk) {
      const Edge& e = edges[s.edge];
      if (!e.dev) {
        if (!c.empty()) chains.push_back(c);
        c.clear();
        continue;
      }
      const int from = s.forward ? e.u : e.v;
      c.push_back(Oriented{e.dev, names[from] != e.dev->d});
    }
    if (!c.empty()) chains.push_back(c);
  }
  // Loops: at a chain end on either of their nets, else where a chain passes one, else alone,
  // standing on whichever of its nets more of the other loops share (a rail, usually).
  std::map<std::string, int> loop_nets;
  for (const Device* d : loops) {
    loop_nets[d->d] += 1;
    if (d->s != d->d) loop_nets[d->s] += 1;
  }
  for (const Device* d : loops) {
    bool placed = false;
    for (int pass = 0; pass < 2 && !placed; ++pass)
      for (Chain& c : chains) {
        if (pass == 0) {
          for (const std::string* n : {&d->d, &d->s}) {
            if (c.back().last() == *n) {
              c.push_back(Oriented{d, *n != d->d});
              placed = true;
            } else if (c.front().first() == *n) {
              c.insert(c.begin(), Oriented{d, *n != d->d});
              placed = true;
            }
            if (placed) break;
          }
        } else {
          for (size_t k = 0; k + 1 < c.size() && !placed; ++k)
            for (const std::string* n : {&d->d, &d->s})
              if (c[k].last() == *n) {
                c.insert(c.begin() + static_cast<long>(k) + 1, Oriented{d, *n != d->d});
                placed = true;
                break;
              }
        }
        if (placed) break;
      }
    if (!placed) chains.push_back(Chain{Oriented{d, loop_nets[d->s] > loop_nets[d->d]}});
  }
  return chains;
}

}  // namespace bs
