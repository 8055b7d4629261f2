#pragma once

#include <string>
#include <vector>

#include "char/logic.h"
#include "kit/kit.h"

namespace fawave::arcs {

enum class Edge { rise, fall };
const char* edge_name(Edge edge);
Edge opposite(Edge edge);

// A combinational group times the output's switching; on a three-state output, an enable group
// times the output leaving its high impedance for the function's level, and a disable group the
// driver letting it go. Liberty names a disable's edge by the level it leaves: rise is 0 to Z.
enum class Kind { combinational, enable, disable };
const char* kind_name(Kind kind);

// one timing group of the shipped layout, with every side state it stands for
struct ArcGroup {
  std::string output;
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type;
  std::string when;
  Kind kind = Kind::combinational;
  std::vector<logic::Assignment> side_states;  // values of the other inputs
  // enable and disable groups: each side state's one edge of the related pin and of the output
  std::vector<Edge> input_edges, output_edges;
  bool has(Edge output_edge) const;            // the group writes this edge's tables
};

// one simulated edge: an input edge, a side state and the output edge it gives
struct EdgeArc {
  size_t group = 0;
  Kind kind = Kind::combinational;
  size_t state = 0;
  std::string input;
  std::string output;
  Edge input_edge = Edge::rise;
  Edge output_edge = Edge::rise;
  logic::Assignment side;
  std::string label() const;  // A_rise_Y_fall_B1, TE_fall_Z_rise_A1_disable
};

// Every group of the shipped layout with its sensitising side states. On a three-state output a
// combinational state must leave the driver on, and an enable or disable state is one in which the
// related pin alone turns the driver on or off; a _rise or _fall timing_type keeps that output edge.
std::vector<ArcGroup> derive_groups(const kit::CellShape& cell);
std::vector<EdgeArc> edge_arcs(const std::vector<ArcGroup>& groups, const kit::CellShape& cell);
std::vector<std::string> input_pins(const kit::CellShape& cell);

std::string state_text(const logic::Assignment& state);  // B=1 C=0

}  // namespace fawave::arcs
