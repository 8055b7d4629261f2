#pragma once

#include <string>
#include <vector>

#include "char/logic.h"
#include "kit/kit.h"

namespace fawave::arcs {

enum class Edge { rise, fall };
const char* edge_name(Edge edge);
Edge opposite(Edge edge);

// one timing group of the shipped layout, with every side state it stands for
struct ArcGroup {
  std::string output;
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type;
  std::string when;
  std::vector<logic::Assignment> side_states;  // values of the other inputs
};

// one simulated edge: an input edge, a side state and the output edge it gives
struct EdgeArc {
  size_t group = 0;
  size_t state = 0;
  std::string input;
  std::string output;
  Edge input_edge = Edge::rise;
  Edge output_edge = Edge::rise;
  logic::Assignment side;
  std::string label() const;  // A_rise_Y_fall_B1
};

std::vector<ArcGroup> derive_groups(const kit::CellShape& cell);
std::vector<EdgeArc> edge_arcs(const std::vector<ArcGroup>& groups, const kit::CellShape& cell);
std::vector<std::string> input_pins(const kit::CellShape& cell);

std::string state_text(const logic::Assignment& state);  // B=1 C=0

}  // namespace fawave::arcs
