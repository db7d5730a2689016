// The line format of templates and recipes: `key value value ...`, `#` starts a comment.
#pragma once
#include <string>
#include <vector>

namespace bs {

struct KvLine {
  int no = 0;  // line number, from 1
  std::string key;
  std::vector<std::string> words;  // the values; empty when the line has a key only
};

// The non-blank lines of `path`, comments removed. False when the file cannot be read
// (the caller names the error: a template and a recipe have their own message numbers).
bool read_kv_lines(const std::string& path, std::vector<KvLine>& out);

}  // namespace bs
