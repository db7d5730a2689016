#include "tech/kv_lines.h"

#include <fstream>
#include <sstream>

namespace bs {

bool read_kv_lines(const std::string& path, std::vector<KvLine>& out) {
  std::ifstream f(path);
  if (!f) return false;
  std::string text;
  int no = 0;
  while (std::getline(f, text)) {
    ++no;
    const size_t hash = text.find('#');
    if (hash != std::string::npos) text.resize(hash);
    std::istringstream ls(text);
    KvLine l;
    l.no = no;
    if (!(ls >> l.key)) continue;
    for (std::string w; ls >> w;) l.words.push_back(w);
    out.push_back(l);
  }
  return true;
}

}  // namespace bs
