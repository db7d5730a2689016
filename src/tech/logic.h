// A cell's Boolean function in Liberty syntax ("A", "!A", "(A&B)|C", "A'", "A B", "A^B").
// Precedence as OpenSTA reads it: ! and ' bind tightest, then ^, then & (also * or two
// operands side by side), then | (also +). Constants 0 and 1.
#pragma once
#include <string>
#include <vector>

namespace bs {

struct Logic {
  enum Op { kVar, kConst, kNot, kAnd, kOr, kXor };
  struct Node {
    Op op = kConst;
    int a = -1, b = -1;  // operand nodes
    int var = -1;        // kVar: index into vars; kConst: 0 or 1 in `value`
    int value = 0;
  };
  std::string text;               // as written
  std::vector<std::string> vars;  // names in the order first met
  std::vector<Node> nodes;
  int root = -1;

  // Value for an assignment of `names` (bit k of `bits` is names[k]); every var must be named.
  int eval(const std::vector<std::string>& names, unsigned bits) const;
  // Fully parenthesised Verilog expression (~ & | ^).
  std::string verilog() const;
};

// Parses `text`; throws std::invalid_argument with the offending position on a syntax error.
Logic parse_logic(const std::string& text);

}  // namespace bs
