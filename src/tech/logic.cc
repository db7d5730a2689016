#include "tech/logic.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace bs {
namespace {

struct Parser {
  const std::string& s;
  size_t i = 0;
  Logic& f;

  void skip() {
    while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
  }
  [[noreturn]] void fail(const std::string& what) {
    throw std::invalid_argument(what + " at column " + std::to_string(i + 1) + " of '" + s + "'");
  }
  int node(Logic::Op op, int a = -1, int b = -1) {
    Logic::Node n;
    n.op = op;
    n.a = a;
    n.b = b;
    f.nodes.push_back(n);
    return static_cast<int>(f.nodes.size()) - 1;
  }
  bool starts_operand() {
    skip();
    return i < s.size() && (std::isalnum(static_cast<unsigned char>(s[i])) || s[i] == '_' || s[i] == '(' || s[i] == '!');
  }
  int primary() {
    skip();
    if (i >= s.size()) fail("operand expected");
    int n = -1;
    if (s[i] == '(') {
      ++i;
      n = any();
      skip();
      if (i >= s.size() || s[i] != ')') fail("')' expected");
      ++i;
    } else if (s[i] == '0' || s[i] == '1') {
      n = node(Logic::kConst);
      f.nodes[n].value = s[i] - '0';
      ++i;
    } else if (std::isalpha(static_cast<unsigned char>(s[i])) || s[i] == '_') {
      size_t j = i;
      while (j < s.size() && (std::isalnum(static_cast<unsigned char>(s[j])) || s[j] == '_')) ++j;
      const std::string name = s.substr(i, j - i);
      i = j;
      auto it = std::find(f.vars.begin(), f.vars.end(), name);
      if (it == f.vars.end()) it = f.vars.insert(f.vars.end(), name);
      n = node(Logic::kVar);
      f.nodes[n].var = static_cast<int>(it - f.vars.begin());
    } else {
      fail(std::string("unexpected '") + s[i] + "'");
    }
    for (skip(); i < s.size() && s[i] == '\''; skip()) {
      ++i;
      n = node(Logic::kNot, n);
    }
    return n;
  }
  int unary() {
    skip();
    if (i < s.size() && s[i] == '!') {
      ++i;
      return node(Logic::kNot, unary());
    }
    return primary();
  }
  int xor_term() {
    int n = unary();
    for (skip(); i < s.size() && s[i] == '^'; skip()) {
      ++i;
      n = node(Logic::kXor, n, unary());
    }
    return n;
  }
  int and_term() {
    int n = xor_term();
    for (;;) {
      skip();
      if (i < s.size() && (s[i] == '&' || s[i] == '*')) ++i;
      else if (!starts_operand()) break;  // two operands side by side: AND
      n = node(Logic::kAnd, n, xor_term());
    }
    return n;
  }
  int any() {
    int n = and_term();
    for (skip(); i < s.size() && (s[i] == '|' || s[i] == '+'); skip()) {
      ++i;
      n = node(Logic::kOr, n, and_term());
    }
    return n;
  }
};

int eval_node(const Logic& f, int n, const std::vector<int>& v) {
  const Logic::Node& x = f.nodes[n];
  switch (x.op) {
    case Logic::kVar: return v[x.var];
    case Logic::kConst: return x.value;
    case Logic::kNot: return 1 - eval_node(f, x.a, v);
    case Logic::kAnd: return eval_node(f, x.a, v) & eval_node(f, x.b, v);
    case Logic::kOr: return eval_node(f, x.a, v) | eval_node(f, x.b, v);
    case Logic::kXor: return eval_node(f, x.a, v) ^ eval_node(f, x.b, v);
  }
  return 0;
}

std::string verilog_node(const Logic& f, int n) {
  const Logic::Node& x = f.nodes[n];
  switch (x.op) {
    case Logic::kVar: return f.vars[x.var];
    case Logic::kConst: return x.value ? "1'b1" : "1'b0";
    case Logic::kNot: return "~" + verilog_node(f, x.a);
    case Logic::kAnd: return "(" + verilog_node(f, x.a) + " & " + verilog_node(f, x.b) + ")";
    case Logic::kOr: return "(" + verilog_node(f, x.a) + " | " + verilog_node(f, x.b) + ")";
    case Logic::kXor: return "(" + verilog_node(f, x.a) + " ^ " + verilog_node(f, x.b) + ")";
  }
  return "";
}

}  // namespace

Logic parse_logic(const std::string& text) {
  Logic f;
  f.text = text;
  Parser p{text, 0, f};
  f.root = p.any();
  p.skip();
  if (p.i != text.size()) p.fail(std::string("unexpected '") + text[p.i] + "'");
  return f;
}

int Logic::eval(const std::vector<std::string>& names, unsigned bits) const {
  std::vector<int> v(vars.size(), -1);
  for (size_t k = 0; k < vars.size(); ++k) {
    auto it = std::find(names.begin(), names.end(), vars[k]);
    if (it == names.end()) throw std::invalid_argument("no value for " + vars[k]);
    v[k] = (bits >> (it - names.begin())) & 1;
  }
  return eval_node(*this, root, v);
}

std::string Logic::verilog() const { return verilog_node(*this, root); }

}  // namespace bs
