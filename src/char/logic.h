#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace fawave::logic {

struct LogicError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

using Assignment = std::map<std::string, bool>;

// Liberty boolean expression: ! ' & * | + ^ ( ), spaces between terms mean AND
class Expression {
 public:
  explicit Expression(const std::string& text);
  bool evaluate(const Assignment& values) const;  // throws LogicError on an unassigned pin
  const std::vector<std::string>& pins() const { return pins_; }
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_;
  std::shared_ptr<Node> root_;
  std::vector<std::string> pins_;
};

}  // namespace fawave::logic
