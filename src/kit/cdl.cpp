#include "kit/cdl.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "spice/number.h"

namespace fawave::kit {

using spice::spice_number;

namespace {

const std::string device_prefix = "sky130_fd_pr__";

struct Token {
  std::string text;
  int line = 0;
};

struct Card {
  std::vector<Token> tokens;
  int line = 0;
};

[[noreturn]] void garbled(const std::string& source, int line, const std::string& reason) {
  throw std::runtime_error(source + ":" + std::to_string(line) + ": " + reason);
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// CARDS
// Joins "key = value" and "key= value" into one token, so parameters parse alike.
void join_assignments(Card& card) {
  std::vector<Token> joined;
  for (const Token& token : card.tokens) {
    bool glue = !joined.empty() && (joined.back().text.back() == '=' || token.text.front() == '=');
    if (glue) {
      joined.back().text += token.text;
    } else {
      joined.push_back(token);
    }
  }
  card.tokens = std::move(joined);
}

std::vector<Card> read_cards(const std::string& text, const std::string& source) {
  std::vector<Card> cards;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();

    std::size_t dollar = line.find('$');
    if (dollar != std::string::npos) line.erase(dollar);
    std::size_t first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;

    bool continuation = line[first] == '+';
    if (continuation) {
      if (cards.empty()) garbled(source, number, "continuation line with no card before it");
      ++first;
    } else {
      cards.push_back(Card{{}, number});
    }

    std::istringstream words(line.substr(first));
    std::string word;
    while (words >> word) cards.back().tokens.push_back(Token{word, number});
  }

  for (Card& card : cards) join_assignments(card);
  return cards;
}

std::string format_number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

// TRANSISTORS
// The combined models set .option scale=1.0u, so sizes are written as plain
// numbers in um (w=0.65), which ngspice reads exactly as the kit's own
// w=650000u. A size below 1 nm when read as um can only have been given in
// metres and is converted.
enum class Unit { length, area, plain };

const std::map<std::string, Unit>& kept_parameters() {
  static const std::map<std::string, Unit> kept = {
      {"w", Unit::length},   {"l", Unit::length},   {"pd", Unit::length}, {"ps", Unit::length},
      {"ad", Unit::area},
      {"as", Unit::area},    {"nf", Unit::plain},   {"nrd", Unit::plain}, {"nrs", Unit::plain}};
  return kept;
}

const std::set<std::string>& dropped_parameters() {
  // sa, sb and sd are dropped: the kit's own SPICE and Magic's extraction leave the
  // stress parameters at the model default, and kept they move delays by over 10 %
  static const std::set<std::string> dropped = {"topography", "area", "perim", "sa", "sb", "sd"};
  return dropped;
}

double to_model_unit(double value, Unit unit) {
  if (value == 0) return value;
  if (unit == Unit::length && std::fabs(value) < 1e-3) return value * 1e6;
  if (unit == Unit::area && std::fabs(value) < 1e-6) return value * 1e12;
  return value;
}

std::string convert_transistor(const Card& card, const std::string& source) {
  const std::vector<Token>& tokens = card.tokens;
  const std::string& name = tokens[0].text;
  if (tokens.size() < 6) {
    garbled(source, card.line, "transistor " + name + " needs drain, gate, source, body and a model");
  }
  for (std::size_t i = 1; i <= 5; ++i) {
    if (tokens[i].text.find('=') != std::string::npos) {
      garbled(source, tokens[i].line,
              "transistor " + name + " needs drain, gate, source, body and a model before '" +
                  tokens[i].text + "'");
    }
  }

  std::string model = tokens[5].text;
  if (model.rfind(device_prefix, 0) != 0) model = device_prefix + model;

  std::string line = "X" + name;
  for (std::size_t i = 1; i <= 4; ++i) line += " " + tokens[i].text;
  line += " " + model;

  double multiplier = 1;
  std::set<std::string> seen;
  for (std::size_t i = 6; i < tokens.size(); ++i) {
    const Token& token = tokens[i];
    std::size_t equals = token.text.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == token.text.size()) {
      garbled(source, token.line, "transistor " + name + ": '" + token.text + "' is not key=value");
    }
    std::string key = lower(token.text.substr(0, equals));
    std::string value_text = token.text.substr(equals + 1);
    if (!seen.insert(key).second) {
      garbled(source, token.line, "transistor " + name + ": parameter " + key + " given twice");
    }
    if (dropped_parameters().count(key)) continue;

    std::optional<double> value = spice_number(value_text);
    if (!value) {
      garbled(source, token.line, "transistor " + name + ": " + key + "=" + value_text + " is not a number");
    }

    // CDL mult is a device count like m. The model subcircuit's own mult
    // parameter only scales mismatch, so both go to ngspice's instance m.
    if (key == "m" || key == "mult") {
      if (*value <= 0) {
        garbled(source, token.line, "transistor " + name + ": " + key + " must be positive");
      }
      multiplier *= *value;
      continue;
    }

    auto kept = kept_parameters().find(key);
    if (kept == kept_parameters().end()) {
      garbled(source, token.line, "transistor " + name + ": unknown parameter " + key);
    }
    if (*value < 0) {
      garbled(source, token.line, "transistor " + name + ": " + key + " is negative");
    }
    line += " " + key + "=" + format_number(to_model_unit(*value, kept->second));
  }

  if (!seen.count("w") || !seen.count("l")) {
    garbled(source, card.line, "transistor " + name + " has no w or no l");
  }
  if (multiplier != 1) line += " m=" + format_number(multiplier);
  return line;
}

// SUBCIRCUIT CALLS
// CDL separates the nodes from the called cell by a slash, which ngspice does not know.
std::string convert_call(const Card& card, const std::string& source) {
  std::vector<std::string> words;
  for (const Token& token : card.tokens) {
    std::string text = token.text;
    if (text == "/") continue;
    if (text.front() == '/') text.erase(0, 1);
    words.push_back(text);
  }
  if (words.size() < 2) garbled(source, card.line, "call " + words.front() + " names no subcircuit");

  std::string line;
  for (const std::string& word : words) line += (line.empty() ? "" : " ") + word;
  return line;
}

}  // namespace

std::string cdl_to_spice(const std::string& cdl_text, const std::string& cell, const std::string& source_name) {
  std::vector<Card> cards = read_cards(cdl_text, source_name);

  // FIND THE CELL
  const Card* header = nullptr;
  std::vector<const Card*> body;
  bool closed = false;
  for (std::size_t i = 0; i < cards.size(); ++i) {
    const Card& card = cards[i];
    if (lower(card.tokens[0].text) != ".subckt") continue;
    if (card.tokens.size() < 2) garbled(source_name, card.line, ".SUBCKT without a name");
    if (card.tokens[1].text != cell) continue;
    if (header) {
      garbled(source_name, card.line,
              cell + " is defined twice (first at line " + std::to_string(header->line) + ")");
    }

    header = &card;
    for (std::size_t j = i + 1; j < cards.size(); ++j) {
      std::string keyword = lower(cards[j].tokens[0].text);
      if (keyword == ".ends") {
        closed = true;
        break;
      }
      if (keyword == ".subckt") break;
      body.push_back(&cards[j]);
    }
    if (!closed) garbled(source_name, card.line, ".SUBCKT " + cell + " has no .ENDS");
  }
  if (!header) throw std::runtime_error("cell " + cell + " not found in " + source_name);

  // CONVERT
  std::string spice = "* " + cell + " converted from " + source_name + "\n.subckt";
  for (std::size_t i = 1; i < header->tokens.size(); ++i) spice += " " + header->tokens[i].text;
  spice += "\n";

  for (const Card* card : body) {
    const std::string& name = card->tokens[0].text;
    switch (std::toupper(static_cast<unsigned char>(name.front()))) {
      case 'M':
        spice += convert_transistor(*card, source_name) + "\n";
        break;
      case 'X':
        spice += convert_call(*card, source_name) + "\n";
        break;
      default:
        garbled(source_name, card->line, "card " + name + " is of a kind that is not converted");
    }
  }

  spice += ".ends " + cell + "\n";
  return spice;
}

std::string cdl_file_to_spice(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read CDL file " + path);
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw std::runtime_error("error reading CDL file " + path);
  return cdl_to_spice(text.str(), cell, path);
}

}  // namespace fawave::kit
