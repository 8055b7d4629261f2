#include "noise/netlist.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "spice/number.h"

namespace fawave::noise {

namespace {

constexpr double oxide_permittivity = 3.9 * 8.854214871e-12;  // F/m, as ngspice's level 1 takes it
constexpr double spice_default_celsius = 27.0;

struct Card {
  std::vector<std::string> tokens;
  std::string where;
};

struct Model {
  std::string type;  // nmos, pmos, d
  std::map<std::string, double> parameters;
  std::string where;
};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), ::tolower);
  return text;
}

[[noreturn]] void fail(const std::string& where, const std::string& message) { throw NoiseError(where + ": " + message); }

double number(const std::string& text, const std::string& where) {
  auto value = spice::spice_number(text);
  if (!value) fail(where, "not a number: '" + text + "'");
  return *value;
}

// key=value pairs, with the spaces around '=' and the brackets of a .model already removed
std::map<std::string, double> parameters(const std::vector<std::string>& tokens, size_t first, const std::string& where,
                                         const std::set<std::string>& known) {
  std::map<std::string, double> values;
  for (size_t index = first; index < tokens.size(); ++index) {
    auto equals = tokens[index].find('=');
    if (equals == std::string::npos || equals == 0) fail(where, "expected NAME=VALUE, found '" + tokens[index] + "'");
    std::string key = lower(tokens[index].substr(0, equals));
    if (!known.count(key)) fail(where, "parameter '" + key + "' is not supported");
    if (values.count(key)) fail(where, "parameter '" + key + "' given twice");
    values[key] = number(tokens[index].substr(equals + 1), where);
  }
  return values;
}

std::vector<Card> cards(const std::string& text, const std::string& source) {
  std::vector<Card> result;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::string trimmed = line.substr(0, line.find(';'));
    trimmed.erase(0, trimmed.find_first_not_of(" \t"));
    if (trimmed.empty() || trimmed[0] == '*') continue;

    std::string where = source + ":" + std::to_string(number);
    bool continued = trimmed[0] == '+';
    if (continued) trimmed.erase(0, 1);

    // tokens, with "k = v" joined to "k=v" and the brackets of .model dropped
    for (char& character : trimmed)
      if (character == '(' || character == ')' || character == ',') character = ' ';
    std::string spaced;
    for (char character : trimmed) spaced += character == '=' ? std::string(" = ") : std::string(1, character);
    std::istringstream words(spaced);
    std::vector<std::string> tokens;
    std::string word;
    while (words >> word) {
      if (word == "=" && !tokens.empty()) tokens.back() += "=";
      else if (!tokens.empty() && tokens.back().back() == '=') tokens.back() += word;
      else tokens.push_back(word);
    }

    if (continued) {
      if (result.empty()) fail(where, "continuation line with nothing to continue");
      result.back().tokens.insert(result.back().tokens.end(), tokens.begin(), tokens.end());
      continue;
    }
    if (tokens.empty()) continue;
    result.push_back({tokens, where});
  }
  return result;
}

double parameter(const Model& model, const std::string& key, double fallback) {
  auto found = model.parameters.find(key);
  return found == model.parameters.end() ? fallback : found->second;
}

// a source card's values: an optional bare DC value first, then DC and AC keywords once each.
// A number after the AC magnitude would be SPICE's AC phase, which is refused rather than taken as DC
std::pair<double, double> source_values(const Card& card) {
  double dc = 0, ac = 0;
  std::set<std::string> seen;
  const auto& tokens = card.tokens;
  for (size_t index = 3; index < tokens.size(); ++index) {
    std::string word = lower(tokens[index]);
    if (index == 3 && word != "dc" && word != "ac") {
      dc = number(tokens[index], card.where);
      seen.insert("dc");
    } else if ((word == "dc" || word == "ac") && !seen.count(word)) {
      if (index + 1 >= tokens.size()) fail(card.where, word + " without a value");
      (word == "dc" ? dc : ac) = number(tokens[++index], card.where);
      seen.insert(word);
    } else {
      fail(card.where, "unexpected '" + tokens[index] + "' (a DC value, DC and AC once each; no AC phase)");
    }
  }
  return {dc, ac};
}

}  // namespace

Circuit parse_netlist(const std::string& text, const std::string& source) {
  auto all = cards(text, source);

  // MODELS AND CONTROL CARDS
  std::map<std::string, Model> models;
  double celsius = spice_default_celsius, nominal = spice_default_celsius;
  std::vector<Card> elements;
  for (const auto& card : all) {
    std::string head = lower(card.tokens[0]);
    if (head == ".end") break;
    if (head == ".model") {
      if (card.tokens.size() < 3) fail(card.where, ".model needs a name and a type");
      std::string name = lower(card.tokens[1]), type = lower(card.tokens[2]);
      std::set<std::string> known;
      if (type == "nmos" || type == "pmos") known = {"level", "kp", "vto", "lambda", "kf", "af", "tox", "ld", "nlev"};
      else if (type == "d") known = {"is", "n", "kf", "af"};
      else fail(card.where, "model type '" + type + "' is not supported (nmos, pmos, d)");
      if (models.count(name)) fail(card.where, "model '" + name + "' defined twice");
      Model model{type, parameters(card.tokens, 3, card.where, known), card.where};
      if (type != "d" && parameter(model, "level", 1) != 1) fail(card.where, "only level 1 MOSFETs are supported");

      // ngspice's default flicker formula (NLEV 2) is KF gm^2 / (f^AF Cox W Leff); ours is its NLEV 0
      if (type != "d" && parameter(model, "nlev", parameter(model, "kf", 0) > 0 ? -1 : 0) != 0)
        fail(card.where, "a level 1 flicker model must set NLEV=0, the only flicker formula modelled here");
      models[name] = model;
    } else if (head == ".temp") {
      if (card.tokens.size() != 2) fail(card.where, ".temp takes one value in Celsius");
      celsius = number(card.tokens[1], card.where);
    } else if (head == ".option" || head == ".options") {
      auto options = parameters(card.tokens, 1, card.where, {"tnom"});
      if (options.count("tnom")) nominal = options["tnom"];
    } else if (head[0] == '.') {
      fail(card.where, "control card '" + card.tokens[0] + "' is not supported here");
    } else {
      elements.push_back(card);
    }
  }

  // no model parameter is scaled with temperature here, so the run must be at the models' own
  bool has_models = std::any_of(elements.begin(), elements.end(), [](const Card& card) {
    char kind = std::tolower(static_cast<unsigned char>(card.tokens[0][0]));
    return kind == 'd' || kind == 'm';
  });
  if (has_models && std::fabs(celsius - nominal) > 1e-9)
    throw NoiseError(source + ": .temp " + std::to_string(celsius) + " C differs from TNOM " + std::to_string(nominal) +
                     " C, and the reader does not scale models with temperature");
  Circuit circuit(celsius + 273.15);
  auto model_of = [&](const Card& card, const std::string& name, const std::set<std::string>& types) -> const Model& {
    auto found = models.find(lower(name));
    if (found == models.end()) fail(card.where, "no .model named '" + name + "'");
    if (!types.count(found->second.type)) fail(card.where, "model '" + name + "' is of type " + found->second.type);
    return found->second;
  };
  auto fields = [&](const Card& card, size_t count) {
    if (card.tokens.size() < count) fail(card.where, card.tokens[0] + " needs " + std::to_string(count - 1) + " fields");
  };
  auto exact = [&](const Card& card, size_t count) {
    fields(card, count);
    if (card.tokens.size() > count) fail(card.where, "unexpected '" + card.tokens[count] + "'");
  };

  // ELEMENTS
  for (const auto& card : elements) {
    const auto& t = card.tokens;
    const std::string& name = t[0];
    try {
      switch (std::tolower(static_cast<unsigned char>(name[0]))) {
        case 'r': {
          fields(card, 4);
          auto extra = parameters(t, 4, card.where, {"noisy"});
          bool noisy = !extra.count("noisy") || extra["noisy"] != 0;
          circuit.resistor(name, circuit.node(t[1]), circuit.node(t[2]), number(t[3], card.where), noisy);
          break;
        }
        case 'c':
          exact(card, 4);
          circuit.capacitor(name, circuit.node(t[1]), circuit.node(t[2]), number(t[3], card.where));
          break;
        case 'l':
          exact(card, 4);
          circuit.inductor(name, circuit.node(t[1]), circuit.node(t[2]), number(t[3], card.where));
          break;
        case 'v':
        case 'i': {
          fields(card, 3);
          auto [dc, ac] = source_values(card);
          int plus = circuit.node(t[1]), minus = circuit.node(t[2]);
          if (std::tolower(static_cast<unsigned char>(name[0])) == 'v') circuit.voltage_source(name, plus, minus, dc, ac);
          else circuit.current_source(name, plus, minus, dc, ac);
          break;
        }
        case 'g':
          exact(card, 6);
          circuit.vccs(name, circuit.node(t[1]), circuit.node(t[2]), circuit.node(t[3]), circuit.node(t[4]),
                       number(t[5], card.where));
          break;
        case 'd': {
          exact(card, 4);
          const Model& model = model_of(card, t[3], {"d"});
          Junction junction;
          junction.saturation_current = parameter(model, "is", 1e-14);
          junction.emission = parameter(model, "n", 1);
          junction.kf = parameter(model, "kf", 0);
          junction.af = parameter(model, "af", 1);
          circuit.diode(name, circuit.node(t[1]), circuit.node(t[2]), junction);
          break;
        }
        case 'm': {
          // the body node is read and left unconnected, as level 1 here has no body effect
          fields(card, 6);
          const Model& model = model_of(card, t[5], {"nmos", "pmos"});
          auto size = parameters(t, 6, card.where, {"w", "l"});
          if (!size.count("w") || !size.count("l")) fail(card.where, "W and L must be given");
          if (!model.parameters.count("kp")) fail(model.where, "KP must be given");
          double length = size["l"] - 2 * parameter(model, "ld", 0);
          if (!(length > 0) || !(size["w"] > 0)) fail(card.where, "W and the effective length must be positive");
          Level1 device;
          device.p_channel = model.type == "pmos";
          device.k = model.parameters.at("kp") * size["w"] / length;
          double threshold = parameter(model, "vto", 0);
          device.threshold = device.p_channel ? -threshold : threshold;
          device.lambda = parameter(model, "lambda", 0);
          device.kf = parameter(model, "kf", 0);
          device.af = parameter(model, "af", 1);
          double oxide = parameter(model, "tox", 1e-7);
          if (!(oxide > 0)) fail(model.where, "TOX must be positive");
          device.cox_l2 = oxide_permittivity / oxide * length * length;
          circuit.mosfet(name, circuit.node(t[1]), circuit.node(t[2]), circuit.node(t[3]), device);
          break;
        }
        default:
          fail(card.where, "element '" + name + "' is not supported (R C L V I G D M)");
      }
    } catch (const NoiseError& error) {
      std::string message = error.what();
      if (message.rfind(card.where, 0) == 0) throw;
      fail(card.where, message);
    }
  }
  if (circuit.size() == 0) throw NoiseError(source + ": no elements");
  return circuit;
}

Circuit read_netlist(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw NoiseError(path + ": cannot be read");
  std::stringstream text;
  text << in.rdbuf();
  return parse_netlist(text.str(), path);
}

}  // namespace fawave::noise
