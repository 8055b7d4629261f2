#include "noise/operating.h"

#include <cctype>
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "spice/number.h"

namespace fawave::noise {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

[[noreturn]] void garbled(const std::string& file, int line, const std::string& reason) {
  throw NoiseError(file + ":" + std::to_string(line) + ": " + reason);
}

// a number as ngspice prints it with numdgt, with no scale letter; anything else is garbled
double printed_number(const std::string& text, const std::string& file, int line) {
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != text.size() || !std::isfinite(value)) garbled(file, line, "not a number: " + text);
  return value;
}

double number(const std::string& text, const std::string& file, int line) {
  auto value = spice::spice_number(text);
  if (!value) garbled(file, line, "not a number: " + text);
  return *value;
}

}  // namespace

// CELL NETLIST
CellNetlist read_cell_netlist(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw NoiseError(path + ": cannot read the cell netlist");

  // cards with their continuation lines
  std::vector<std::pair<int, std::string>> cards;
  std::string text;
  for (int number = 1; std::getline(in, text); ++number) {
    if (!text.empty() && text.back() == '\r') text.pop_back();

    // ngspice's inline comments: Magic marks floating nets with " $ **FLOATING"
    for (const char* mark : {" $", "\t$", ";"}) {
      size_t at = text.find(mark);
      if (at != std::string::npos) text.erase(at);
    }
    size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos || text[first] == '*') continue;
    if (text[first] == '+') {
      if (cards.empty()) garbled(path, number, "continuation line with no card before it");
      cards.back().second += " " + text.substr(first + 1);
    } else {
      cards.emplace_back(number, text.substr(first));
    }
  }

  CellNetlist netlist;
  netlist.file = path;
  netlist.cell = cell;
  bool inside = false, found = false;
  for (const auto& [line, card] : cards) {
    std::istringstream words(card);
    std::vector<std::string> tokens;
    for (std::string word; words >> word;) tokens.push_back(word);
    const std::string head = lower(tokens.front());
    if (head == ".subckt") {
      if (tokens.size() < 2) garbled(path, line, ".subckt with no name");
      inside = tokens[1] == cell;
      if (inside) {
        if (found) garbled(path, line, "a second .subckt " + cell);
        found = true;
        for (size_t i = 2; i < tokens.size(); ++i) {
          if (tokens[i].find('=') != std::string::npos) break;
          netlist.ports.push_back(lower(tokens[i]));
        }
      }
      continue;
    }
    if (head == ".ends") {
      inside = false;
      continue;
    }
    if (!inside) continue;
    if (head[0] == 'x') {
      if (tokens.size() < 6) garbled(path, line, "transistor card needs four nets and a model: " + card);
      Transistor transistor;
      transistor.card = tokens[0];
      transistor.drain = lower(tokens[1]);
      transistor.gate = lower(tokens[2]);
      transistor.source = lower(tokens[3]);
      transistor.body = lower(tokens[4]);
      transistor.model = lower(tokens[5]);
      if (transistor.model.rfind("sky130_fd_pr__", 0) != 0 || transistor.model.find("fet") == std::string::npos)
        garbled(path, line, "not a sky130_fd_pr transistor: " + tokens[5]);
      for (size_t i = 6; i < tokens.size(); ++i) {
        if (tokens[i].find('=') == std::string::npos) garbled(path, line, "parameter without a value: " + tokens[i]);
        transistor.parameters += (transistor.parameters.empty() ? "" : " ") + lower(tokens[i]);
      }
      transistor.instance = "m.xdut." + lower(transistor.card) + ".m" + transistor.model;
      netlist.transistors.push_back(transistor);
    } else if (head[0] == 'c') {
      if (tokens.size() != 4) garbled(path, line, "capacitor card needs two nets and a value: " + card);
      netlist.capacitors.push_back({tokens[0], lower(tokens[1]), lower(tokens[2]), number(tokens[3], path, line)});
    } else {
      garbled(path, line, "the noise model takes X (transistor) and C cards only: " + card);
    }
  }
  if (!found) throw NoiseError(path + ": no .subckt " + cell);
  if (netlist.transistors.empty()) throw NoiseError(path + ": " + cell + " has no transistor");
  return netlist;
}

std::string probe_name(const CellNetlist& netlist, const std::string& net) {
  for (const auto& port : netlist.ports)
    if (port == net) return net;
  return "xdut." + net;
}

namespace {

// every net of the cell: ports first, then the others in card order
std::vector<std::string> nets(const CellNetlist& netlist) {
  std::vector<std::string> out = netlist.ports;
  std::set<std::string> seen(out.begin(), out.end());
  auto add = [&](const std::string& net) {
    if (seen.insert(net).second) out.push_back(net);
  };
  for (const auto& t : netlist.transistors)
    for (const auto& net : {t.drain, t.gate, t.source, t.body}) add(net);
  for (const auto& c : netlist.capacitors) {
    add(c.a);
    add(c.b);
  }
  return out;
}

}  // namespace

// OPERATING-POINT DUMP
std::string dump_lines(const CellNetlist& netlist) {
  std::string text;
  for (size_t k = 0; k < netlist.transistors.size(); ++k) {
    const auto& t = netlist.transistors[k];
    const std::string tag = "t" + std::to_string(k) + "_";
    std::string names;
    for (const auto& quantity : operating_quantities()) {
      text += "let " + tag + quantity + " = @" + t.instance + "[" + quantity + "]\n";
      names += " " + tag + quantity;
    }
    text += "print" + names + "\n";
    text += "echo fawave_rsh " + std::to_string(k) + "\n";
    text += "showmod " + t.instance + " : rsh\n";
  }
  const auto all = nets(netlist);
  for (size_t j = 0; j < all.size(); ++j) text += "let n" + std::to_string(j) + " = v(" + probe_name(netlist, all[j]) + ")\n";
  for (size_t j = 0; j < all.size(); ++j) text += "print n" + std::to_string(j) + "\n";
  return text;
}

std::map<std::string, double> read_dump(const std::string& log_text, const std::string& log_name, CellNetlist& netlist) {
  static const std::regex assignment(R"(^\s*(t(\d+)_([a-z0-9]+)|n(\d+))\s*=\s*(\S+)\s*$)");
  static const std::regex marker(R"(^fawave_rsh (\d+)\s*$)");
  static const std::regex rsh_line(R"(^\s*rsh\s+(\S+)\s*$)");
  const auto all = nets(netlist);
  std::map<std::string, double> voltages;
  std::vector<bool> rsh_read(netlist.transistors.size(), false);
  for (auto& t : netlist.transistors) t.values.clear();

  std::istringstream lines(log_text);
  std::string line;
  int number = 0;
  long pending_rsh = -1;
  while (std::getline(lines, line)) {
    ++number;
    std::smatch match;
    if (std::regex_match(line, match, marker)) {
      pending_rsh = std::stol(match[1]);
      if (pending_rsh >= static_cast<long>(netlist.transistors.size()))
        garbled(log_name, number, "rsh of a transistor the cell does not have: " + line);
      continue;
    }
    if (pending_rsh >= 0 && std::regex_match(line, match, rsh_line)) {
      auto& t = netlist.transistors[pending_rsh];
      if (rsh_read[pending_rsh]) garbled(log_name, number, t.instance + ": rsh printed twice");
      t.sheet_resistance = ::fawave::noise::number(match[1], log_name, number);
      rsh_read[pending_rsh] = true;
      pending_rsh = -1;
      continue;
    }
    if (!std::regex_match(line, match, assignment)) continue;
    const double value = printed_number(match[5], log_name, number);
    if (match[2].matched) {
      size_t k = std::stoul(match[2]);
      if (k >= netlist.transistors.size()) garbled(log_name, number, "a transistor the cell does not have: " + line);
      auto& values = netlist.transistors[k].values;
      if (!values.emplace(match[3], value).second)
        garbled(log_name, number, netlist.transistors[k].instance + ": " + std::string(match[3]) + " printed twice");
    } else {
      size_t j = std::stoul(match[4]);
      if (j >= all.size()) garbled(log_name, number, "a net the cell does not have: " + line);
      if (!voltages.emplace(all[j], value).second) garbled(log_name, number, "net " + all[j] + " printed twice");
    }
  }

  for (size_t k = 0; k < netlist.transistors.size(); ++k) {
    const auto& t = netlist.transistors[k];
    for (const auto& quantity : operating_quantities())
      if (!t.values.count(quantity))
        throw NoiseError(log_name + ": the operating-point dump has no " + quantity + " for " + t.instance);
    if (!rsh_read[k]) throw NoiseError(log_name + ": the operating-point dump has no rsh for " + t.instance);
  }
  for (const auto& net : all)
    if (!voltages.count(net)) throw NoiseError(log_name + ": the operating-point dump has no voltage of net " + net);
  return voltages;
}

// WRDATA FILES
size_t Columns::column(const std::string& name) const {
  for (size_t i = 0; i < names.size(); ++i)
    if (names[i] == name) return i;
  throw NoiseError(file + ": no column " + name);
}

std::vector<double> Columns::values(const std::string& name, size_t offset) const {
  size_t index = column(name) + offset;
  if (index >= names.size()) throw NoiseError(file + ": no column after " + name);
  std::vector<double> out;
  for (const auto& row : rows) out.push_back(row[index]);
  return out;
}

Columns read_columns(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw NoiseError(path + ": missing (ngspice wrote no data)");
  Columns columns;
  columns.file = path;
  std::string line;
  if (!std::getline(in, line)) throw NoiseError(path + ": empty");
  std::istringstream header(line);
  for (std::string name; header >> name;) columns.names.push_back(name);
  if (columns.names.empty()) throw NoiseError(path + ":1: no column names");
  for (int number = 2; std::getline(in, line); ++number) {
    std::istringstream words(line);
    std::vector<double> row;
    for (std::string word; words >> word;) row.push_back(printed_number(word, path, number));
    if (row.empty()) continue;
    if (row.size() != columns.names.size())
      garbled(path, number, std::to_string(row.size()) + " values under " + std::to_string(columns.names.size()) + " names");
    columns.rows.push_back(row);
  }
  if (columns.rows.empty()) throw NoiseError(path + ": no rows");
  return columns;
}

}  // namespace fawave::noise
