#include "char/logic.h"

#include <algorithm>
#include <cctype>

namespace fawave::logic {

struct Expression::Node {
  char op = 0;  // 0 pin, '0'/'1' constant, '!', '&', '|', '^'
  std::string pin;
  std::shared_ptr<Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<Expression::Node>;

class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePtr parse() {
    auto node = parse_or();
    skip();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return node;
  }

  std::vector<std::string> pins;

 private:
  void skip() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  [[noreturn]] void fail(const std::string& why) const {
    throw LogicError("function \"" + text_ + "\" at " + std::to_string(position_) + ": " + why);
  }

  static NodePtr make(char op, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Expression::Node>();
    node->op = op;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  NodePtr parse_or() {
    auto left = parse_xor();
    for (;;) {
      skip();
      if (position_ < text_.size() && (text_[position_] == '|' || text_[position_] == '+')) {
        ++position_;
        left = make('|', left, parse_xor());
      } else {
        return left;
      }
    }
  }

  NodePtr parse_xor() {
    auto left = parse_and();
    for (;;) {
      skip();
      if (position_ < text_.size() && text_[position_] == '^') {
        ++position_;
        left = make('^', left, parse_and());
      } else {
        return left;
      }
    }
  }

  bool starts_term() const {
    if (position_ >= text_.size()) return false;
    char c = text_[position_];
    return c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  NodePtr parse_and() {
    auto left = parse_unary();
    for (;;) {
      skip();
      if (position_ < text_.size() && (text_[position_] == '&' || text_[position_] == '*')) {
        ++position_;
        left = make('&', left, parse_unary());
      } else if (starts_term()) {
        left = make('&', left, parse_unary());
      } else {
        return left;
      }
    }
  }

  NodePtr parse_unary() {
    skip();
    if (position_ >= text_.size()) fail("expression ends early");
    if (text_[position_] == '!') {
      ++position_;
      return postfix(make('!', parse_unary()));
    }
    if (text_[position_] == '(') {
      ++position_;
      auto inner = parse_or();
      skip();
      if (position_ >= text_.size() || text_[position_] != ')') fail("missing ')'");
      ++position_;
      return postfix(inner);
    }
    size_t start = position_;
    while (position_ < text_.size() &&
           (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
      ++position_;
    if (start == position_) fail("expected a pin name");
    std::string name = text_.substr(start, position_ - start);
    auto node = std::make_shared<Expression::Node>();
    if (name == "0" || name == "1") {
      node->op = name[0];
    } else {
      node->pin = name;
      if (std::find(pins.begin(), pins.end(), name) == pins.end()) pins.push_back(name);
    }
    return postfix(node);
  }

  // A' is !A
  NodePtr postfix(NodePtr node) {
    skip();
    while (position_ < text_.size() && text_[position_] == '\'') {
      ++position_;
      node = make('!', node);
      skip();
    }
    return node;
  }

  const std::string& text_;
  size_t position_ = 0;
};

bool evaluate_node(const Expression::Node& node, const Assignment& values, const std::string& text) {
  switch (node.op) {
    case 0: {
      auto found = values.find(node.pin);
      if (found == values.end()) throw LogicError("function \"" + text + "\": pin " + node.pin + " has no value");
      return found->second;
    }
    case '0': return false;
    case '1': return true;
    case '!': return !evaluate_node(*node.left, values, text);
    case '&': return evaluate_node(*node.left, values, text) && evaluate_node(*node.right, values, text);
    case '|': return evaluate_node(*node.left, values, text) || evaluate_node(*node.right, values, text);
    case '^': return evaluate_node(*node.left, values, text) != evaluate_node(*node.right, values, text);
  }
  throw LogicError("function \"" + text + "\": bad node");
}

}  // namespace

Expression::Expression(const std::string& text) : text_(text) {
  Parser parser(text_);
  root_ = parser.parse();
  pins_ = parser.pins;
}

bool Expression::evaluate(const Assignment& values) const { return evaluate_node(*root_, values, text_); }

}  // namespace fawave::logic
