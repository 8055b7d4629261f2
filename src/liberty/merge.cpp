#include "liberty/merge.h"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "liberty/liberty.h"
#include "liberty/writer.h"

namespace fawave::liberty {

namespace {

struct Input {
  std::string path;
  std::string text;
  std::string header;
  Group library;
};

std::string at(const Group& group, int line) { return *group.source + ":" + std::to_string(line); }

std::string shown(const Attribute& attribute) {
  if (!attribute.complex) return attribute.values.empty() ? std::string() : attribute.values.front();
  std::string text = "(";
  for (size_t i = 0; i < attribute.values.size(); ++i) text += (i ? ", \"" : "\"") + attribute.values[i] + "\"";
  return text + ")";
}

// NUMBERS
const std::set<std::string> table_attributes = {"values", "index_1", "index_2", "index_3"};
const std::set<std::string> number_attributes = {"area", "capacitance", "rise_capacitance", "fall_capacitance",
                                                 "max_capacitance", "max_transition"};

void check_numbers(const Group& group) {
  for (const Attribute& attribute : group.attributes) {
    if (table_attributes.count(attribute.name)) table_numbers(group, attribute);
    else if (number_attributes.count(attribute.name) && !attribute.complex) group.number(attribute.name);
  }
  for (const Group& child : group.groups) check_numbers(child);
}

// HEADER COMPARISON
using Differences = std::vector<std::pair<int, std::string>>;  // line to sort by, text

// Refined grids bring their own lu_table_template groups, which are joined instead, and
// default_max_transition is written afresh from the merged cells.
bool compared(const std::string& name) {
  return name != "cell" && name != "lu_table_template" && name != "default_max_transition" &&
         !dropped_statement(name);
}

// A name that occurs once in each group is its own key; a repeated one (define, voltage_map,
// type) is told apart by its first value.
template <typename Item, typename Name, typename First>
std::map<std::string, const Item*> keyed(const std::vector<Item>& items, const std::vector<Item>& other, bool library,
                                         Name name, First first) {
  std::map<std::string, int> count, other_count;
  for (const Item& item : items) ++count[name(item)];
  for (const Item& item : other) ++other_count[name(item)];
  std::map<std::string, const Item*> keys;
  for (const Item& item : items) {
    if (library && !compared(name(item))) continue;
    bool repeated = count[name(item)] > 1 || other_count[name(item)] > 1;
    std::string key = repeated ? name(item) + " (" + first(item) + ")" : name(item);
    for (int repeat = 2; keys.count(key); ++repeat) key = name(item) + " #" + std::to_string(repeat);
    keys[key] = &item;
  }
  return keys;
}

// parent names the group that holds a and b, empty at library level
void compare(const Group& a, const Group& b, const std::string& parent, Differences& differences) {
  const bool library = a.type == "library";
  const std::string self = library ? "" : a.type + " (" + a.name() + ")" + (parent.empty() ? "" : " of " + parent);
  const std::string suffix = self.empty() ? "" : " of " + self;
  auto only = [&](const std::string& key, const Group& in, int line, const Group& other) {
    differences.emplace_back(line, key + suffix + " is at " + at(in, line) + " and not in " + *other.source);
  };
  if (a.names != b.names)
    differences.emplace_back(a.line, a.type + (parent.empty() ? "" : " of " + parent) + " is named " + a.name() +
                                         " at " + at(a, a.line) + " and " + b.name() + " at " + at(b, b.line));

  auto attribute_name = [](const Attribute& attribute) { return attribute.name; };
  auto attribute_first = [](const Attribute& attribute) {
    return attribute.values.empty() ? std::string() : attribute.values.front();
  };
  auto mine = keyed(a.attributes, b.attributes, library, attribute_name, attribute_first);
  auto theirs = keyed(b.attributes, a.attributes, library, attribute_name, attribute_first);
  for (const auto& [key, attribute] : mine) {
    auto found = theirs.find(key);
    if (found == theirs.end()) {
      only(key, a, attribute->line, b);
    } else if (attribute->values != found->second->values || attribute->complex != found->second->complex) {
      differences.emplace_back(attribute->line, key + suffix + " is " + shown(*attribute) + " at " +
                                                    at(a, attribute->line) + " and " + shown(*found->second) +
                                                    " at " + at(b, found->second->line));
    }
  }
  for (const auto& [key, attribute] : theirs)
    if (!mine.count(key)) only(key, b, attribute->line, a);

  auto group_type = [](const Group& group) { return group.type; };
  auto group_name = [](const Group& group) { return group.name(); };
  auto my_groups = keyed(a.groups, b.groups, library, group_type, group_name);
  auto their_groups = keyed(b.groups, a.groups, library, group_type, group_name);
  for (const auto& [key, group] : my_groups) {
    auto found = their_groups.find(key);
    if (found == their_groups.end()) only(key, a, group->line, b);
    else compare(*group, *found->second, self, differences);
  }
  for (const auto& [key, group] : their_groups)
    if (!my_groups.count(key)) only(key, b, group->line, a);
}

[[noreturn]] void differ(const std::string& path, const std::string& other, const std::string& what,
                         Differences differences) {
  std::stable_sort(differences.begin(), differences.end(),
                   [](const auto& left, const auto& right) { return left.first < right.first; });
  std::string message = path + ": " + what + " differs from " + other + "'s:";
  for (const auto& [line, difference] : differences) message += "\n    " + difference;
  throw std::runtime_error(message);
}

// Cells must come after every header statement, because the merged file takes its header from
// the text ahead of the first cell.
void check_order(const Input& input) {
  int first_cell = 0;
  for (const Group& group : input.library.groups)
    if (group.type == "cell") {
      first_cell = group.line;
      break;
    }
  if (first_cell == 0) return;
  for (const Attribute& attribute : input.library.attributes)
    if (attribute.line > first_cell)
      throw std::runtime_error(at(input.library, attribute.line) + ": attribute " + attribute.name +
                               " stands after the first cell");
  for (const Group& group : input.library.groups)
    if (group.type != "cell" && group.line > first_cell)
      throw std::runtime_error(at(input.library, group.line) + ": " + group.type + " (" + group.name() +
                               ") stands after the first cell");
}

}  // namespace

std::string merge_files(const std::vector<std::string>& paths) {
  if (paths.empty()) throw std::runtime_error("merge: no Liberty files given");

  // READ AND CHECK EACH FILE
  // A second corner of a cell is told by its header, so headers are compared before cell names.
  // Cells and templates point into inputs, which is reserved in full so that they stay put.
  std::vector<Input> inputs;
  inputs.reserve(paths.size());
  std::map<std::string, std::pair<const Input*, int>> cells;     // name, file and line first seen
  std::vector<std::pair<const Group*, std::string>> templates;  // group, text
  for (const auto& path : paths) {
    Input input;
    input.path = path;
    input.text = read_text(path);
    input.library = parse_text(input.text, path);
    input.header = header_text(input.text, path);
    check_numbers(input.library);
    check_order(input);
    inputs.push_back(std::move(input));
    const Input& current = inputs.back();
    const Input& first = inputs.front();

    Differences differences;
    if (&current != &first) compare(first.library, current.library, "", differences);
    if (!differences.empty()) differ(current.path, first.path, "header", differences);

    auto groups = current.library.children("lu_table_template");
    size_t next = 0;
    for (const auto& statement : header_statements(current.header)) {
      if (statement.name != "lu_table_template") continue;
      const Group* group = groups.at(next++);
      bool known = false;
      for (const auto& [seen, seen_text] : templates) {
        if (seen->name() != group->name()) continue;
        known = true;
        Differences template_differences;
        compare(*seen, *group, "", template_differences);
        if (!template_differences.empty())
          differ(current.path, *seen->source, "lu_table_template " + group->name(), template_differences);
      }
      if (!known)
        templates.emplace_back(group, current.header.substr(statement.begin, statement.end - statement.begin));
    }

    for (const Group* cell : current.library.children("cell")) {
      auto [seen, added] = cells.try_emplace(cell->name(), &current, cell->line);
      if (!added)
        throw std::runtime_error("merge: cell " + cell->name() + " is in " + seen->second.first->path + " (line " +
                                 std::to_string(seen->second.second) + ") and again in " + path + " (line " +
                                 std::to_string(cell->line) + ")");
    }
  }

  // JOINED TEMPLATES WHERE THE FIRST FILE HAD ITS FIRST ONE
  const Input& first = inputs.front();
  std::string header;
  size_t position = 0;
  bool placed = false;
  for (const auto& statement : header_statements(first.header)) {
    if (statement.name != "lu_table_template") continue;
    header += first.header.substr(position, statement.begin - position);
    if (!placed)
      for (const auto& [group, text] : templates) header += text;
    placed = true;
    position = statement.end;
  }
  header += first.header.substr(position);
  if (!placed)
    for (const auto& [group, text] : templates) header += text;

  std::vector<std::string> bodies;
  for (const Input& input : inputs) {
    size_t end = input.text.rfind('}');
    if (end == std::string::npos || end < input.header.size())
      throw std::runtime_error(input.path + ": library is not closed");
    bodies.push_back(input.text.substr(input.header.size(), end - input.header.size()));
  }
  return library_text(header, bodies);
}

}  // namespace fawave::liberty
