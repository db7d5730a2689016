// Diffusion sharing: the devices of one kind (type, oxide, well, finger width) put in chains
// in which neighbours share a diffusion net, as few chains as the netlist allows.
#pragma once
#include <string>
#include <vector>

#include "tech/cdl.h"

namespace bs {

// A device in a chain, expanded into its fingers: it starts at its drain, or at its source
// when flipped; with an even finger count it ends on the net it starts on.
struct Oriented {
  const Device* dev = nullptr;
  bool flipped = false;
  const std::string& first() const { return flipped ? dev->s : dev->d; }
  const std::string& last() const { return dev->ng % 2 == 0 ? first() : (flipped ? dev->d : dev->s); }
};
using Chain = std::vector<Oriented>;

// Euler trails: a device with an odd finger count is an edge between its drain and source
// nets; each connected part gets max(1, odd nets / 2) trails (Hierholzer's walk over the part
// with its odd nets paired, cut where the pairs were joined). A device with an even count is
// a loop on its drain or its source: it joins a trail at an end on either net, else at a net
// the trail passes, else it starts a chain of its own. Linear in the devices; deterministic
// (devices are taken in their order in `devs`).
std::vector<Chain> euler_chains(const std::vector<const Device*>& devs);

}  // namespace bs
