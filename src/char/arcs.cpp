#include "char/arcs.h"

#include <algorithm>
#include <memory>
#include <stdexcept>

namespace fawave::arcs {

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }
Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

const char* kind_name(Kind kind) {
  return kind == Kind::combinational ? "combinational" : kind == Kind::enable ? "enable" : "disable";
}

bool ArcGroup::has(Edge output_edge) const {
  if (kind == Kind::combinational) return true;
  return std::find(output_edges.begin(), output_edges.end(), output_edge) != output_edges.end();
}

std::string state_text(const logic::Assignment& state) {
  std::string text;
  for (const auto& [pin, value] : state) {
    if (!text.empty()) text += ' ';
    text += pin + "=" + (value ? "1" : "0");
  }
  return text;
}

std::string EdgeArc::label() const {
  std::string text = input + "_" + edge_name(input_edge) + "_" + output + "_" + edge_name(output_edge);
  for (const auto& [pin, value] : side) text += "_" + pin + (value ? "1" : "0");
  if (kind != Kind::combinational) text += std::string("_") + kind_name(kind);
  return text;
}

std::vector<std::string> input_pins(const kit::CellShape& cell) {
  std::vector<std::string> pins;
  for (const auto& pin : cell.pins)
    if (pin.direction == "input") pins.push_back(pin.name);
  return pins;
}

namespace {

// the timing types of a three-state output: kind, and the one output edge a suffix keeps
bool three_state_type(const std::string& type, Kind& kind, int& edge) {
  for (const auto& [prefix, k] : {std::pair{std::string("three_state_enable"), Kind::enable},
                                  std::pair{std::string("three_state_disable"), Kind::disable}}) {
    if (type.rfind(prefix, 0) != 0) continue;
    const std::string suffix = type.substr(prefix.size());
    if (suffix != "" && suffix != "_rise" && suffix != "_fall") return false;
    kind = k;
    edge = suffix.empty() ? -1 : suffix == "_rise" ? int(Edge::rise) : int(Edge::fall);
    return true;
  }
  return false;
}

}  // namespace

std::vector<ArcGroup> derive_groups(const kit::CellShape& cell) {
  std::vector<ArcGroup> groups;
  auto inputs = input_pins(cell);

  for (const auto& pin : cell.pins) {
    if (pin.direction != "output" || pin.timing.empty()) continue;
    if (pin.function.empty()) throw std::runtime_error(cell.name + " pin " + pin.name + ": output has no function");
    logic::Expression function(pin.function);
    // true where the driver is off
    std::unique_ptr<logic::Expression> off;
    if (!pin.three_state.empty()) off = std::make_unique<logic::Expression>(pin.three_state);

    for (const auto& timing : pin.timing) {
      Kind kind = Kind::combinational;
      int kept_edge = -1;
      if (timing.timing_type != "combinational" && !three_state_type(timing.timing_type, kind, kept_edge))
        throw std::runtime_error(cell.name + " pin " + pin.name + ": timing_type " + timing.timing_type +
                                 " is not characterised yet");
      if (kind != Kind::combinational && !off)
        throw std::runtime_error(cell.name + " pin " + pin.name + ": " + timing.timing_type +
                                 " on an output with no three_state");
      ArcGroup group{pin.name, timing.related_pin, timing.timing_sense, timing.timing_type, timing.when, kind, {}, {}, {}};
      std::unique_ptr<logic::Expression> when;
      if (!timing.when.empty()) when = std::make_unique<logic::Expression>(timing.when);

      std::vector<std::string> side;
      for (const auto& input : inputs)
        if (input != timing.related_pin) side.push_back(input);

      // SENSITISING STATES
      for (unsigned code = 0; code < (1u << side.size()); ++code) {
        logic::Assignment state;
        for (size_t bit = 0; bit < side.size(); ++bit) state[side[bit]] = (code >> bit) & 1u;
        if (when && !when->evaluate(state)) continue;
        auto low = state, high = state;
        low[timing.related_pin] = false;
        high[timing.related_pin] = true;
        if (kind == Kind::combinational) {
          if (off && (off->evaluate(low) || off->evaluate(high))) continue;  // the driver must stay on
          bool at_low = function.evaluate(low), at_high = function.evaluate(high);
          if (at_low == at_high) continue;
          bool positive = at_high;
          if (timing.timing_sense == "positive_unate" && !positive) continue;
          if (timing.timing_sense == "negative_unate" && positive) continue;
          group.side_states.push_back(state);
          continue;
        }
        // the related pin alone turns the driver on and off; `on` is its level with the driver on
        bool off_low = off->evaluate(low), off_high = off->evaluate(high);
        if (off_low == off_high) continue;
        bool on = off_low;
        bool level = function.evaluate(on ? high : low);  // the output's level while driven
        Edge input_edge = (kind == Kind::enable) == on ? Edge::rise : Edge::fall;
        Edge output_edge = kind == Kind::enable ? (level ? Edge::rise : Edge::fall) : (level ? Edge::fall : Edge::rise);
        if (kept_edge >= 0 && int(output_edge) != kept_edge) continue;
        group.side_states.push_back(state);
        group.input_edges.push_back(input_edge);
        group.output_edges.push_back(output_edge);
      }
      if (group.side_states.empty())
        throw std::runtime_error(cell.name + ": no side state sensitises " + timing.related_pin + " to " + pin.name +
                                 " as " + (kind == Kind::combinational ? timing.timing_sense : timing.timing_type) +
                                 (timing.when.empty() ? "" : " when " + timing.when));
      groups.push_back(std::move(group));
    }
  }
  if (groups.empty()) throw std::runtime_error(cell.name + ": no timing groups in the shipped library");
  return groups;
}

std::vector<EdgeArc> edge_arcs(const std::vector<ArcGroup>& groups, const kit::CellShape& cell) {
  std::vector<EdgeArc> arcs;
  for (size_t g = 0; g < groups.size(); ++g) {
    const auto& group = groups[g];
    const kit::PinShape* output = nullptr;
    for (const auto& pin : cell.pins)
      if (pin.name == group.output) output = &pin;
    logic::Expression function(output->function);
    for (size_t s = 0; s < group.side_states.size(); ++s) {
      if (group.kind != Kind::combinational) {
        EdgeArc arc;
        arc.group = g;
        arc.state = s;
        arc.kind = group.kind;
        arc.input = group.related_pin;
        arc.output = group.output;
        arc.input_edge = group.input_edges.at(s);
        arc.output_edge = group.output_edges.at(s);
        arc.side = group.side_states[s];
        arcs.push_back(arc);
        continue;
      }
      auto high = group.side_states[s];
      high[group.related_pin] = true;
      bool positive = function.evaluate(high);
      for (Edge out : {Edge::rise, Edge::fall}) {
        EdgeArc arc;
        arc.group = g;
        arc.state = s;
        arc.input = group.related_pin;
        arc.output = group.output;
        arc.output_edge = out;
        arc.input_edge = positive ? out : opposite(out);
        arc.side = group.side_states[s];
        arcs.push_back(arc);
      }
    }
  }
  return arcs;
}

}  // namespace fawave::arcs
