#include "char/arcs.h"

#include <stdexcept>

namespace fawave::arcs {

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }
Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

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
  return text;
}

std::vector<std::string> input_pins(const kit::CellShape& cell) {
  std::vector<std::string> pins;
  for (const auto& pin : cell.pins)
    if (pin.direction == "input") pins.push_back(pin.name);
  return pins;
}

std::vector<ArcGroup> derive_groups(const kit::CellShape& cell) {
  std::vector<ArcGroup> groups;
  auto inputs = input_pins(cell);

  for (const auto& pin : cell.pins) {
    if (pin.direction != "output" || pin.timing.empty()) continue;
    if (!pin.three_state.empty())
      throw std::runtime_error(cell.name + " pin " + pin.name + ": three-state outputs are not characterised yet");
    if (pin.function.empty()) throw std::runtime_error(cell.name + " pin " + pin.name + ": output has no function");
    logic::Expression function(pin.function);

    for (const auto& timing : pin.timing) {
      if (timing.timing_type != "combinational")
        throw std::runtime_error(cell.name + " pin " + pin.name + ": timing_type " + timing.timing_type +
                                 " is not characterised yet");
      ArcGroup group{pin.name, timing.related_pin, timing.timing_sense, timing.timing_type, timing.when, {}};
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
        bool at_low = function.evaluate(low), at_high = function.evaluate(high);
        if (at_low == at_high) continue;
        bool positive = at_high;
        if (timing.timing_sense == "positive_unate" && !positive) continue;
        if (timing.timing_sense == "negative_unate" && positive) continue;
        group.side_states.push_back(state);
      }
      if (group.side_states.empty())
        throw std::runtime_error(cell.name + ": no side state sensitises " + timing.related_pin + " to " + pin.name +
                                 " as " + timing.timing_sense + (timing.when.empty() ? "" : " when " + timing.when));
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
