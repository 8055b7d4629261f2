#include "noise/slope.h"

#include <cmath>
#include <cstdio>
#include <vector>

#include "kit/kit.h"
#include "liberty/liberty.h"

namespace fawave::noise {

namespace {

[[noreturn]] void fail(const std::string& at, const std::string& text) { throw SlopeError(at + ": " + text); }

// a reader's message already starts with the file where it knows it
[[noreturn]] void pass_on(const std::string& at, const std::string& path, const std::exception& error) {
  const std::string text = error.what();
  if (text.rfind(path, 0) == 0) throw SlopeError(text);
  fail(at, text);
}

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%g", value);
  return text;
}

bool positive(double value) { return std::isfinite(value) && value > 0; }

std::string group_text(const arcs::ArcGroup& group) {
  return "related_pin " + group.related_pin + ", timing_sense " + group.timing_sense + ", " +
         (group.when.empty() ? std::string("no when") : "when " + group.when);
}

}  // namespace

EcsmSlope ecsm_slope(const std::string& liberty_path, const std::string& cell, const std::string& output,
                     const arcs::ArcGroup& group, arcs::Edge output_edge, double slew, double load, double vdd) {
  const std::string& path = liberty_path;

  // ARGUMENTS
  if (!positive(vdd)) fail(path, "vdd " + number(vdd) + " V is not positive");
  if (!positive(slew)) fail(path, "slew " + number(slew) + " is not positive");
  if (!positive(load)) fail(path, "load " + number(load) + " is not positive");
  if (!group.output.empty() && group.output != output)
    fail(path, "timing group of output " + group.output + " asked for on pin " + output);

  // LIBRARY
  liberty::Group library;
  kit::Header header;
  try {
    library = liberty::parse_file_cells(path, {cell});
    header = kit::read_header(library, path);
  } catch (const std::exception& error) {
    pass_on(path, path, error);
  }

  // TIMING GROUP
  const liberty::Group* cell_group = library.child("cell", cell);
  if (!cell_group) fail(path, "no cell " + cell);
  const liberty::Group* pin = cell_group->child("pin", output);
  if (!pin) fail(path, "cell " + cell + " has no pin " + output);

  std::vector<const liberty::Group*> matches;
  for (const liberty::Group* timing : pin->children("timing"))
    if (timing->value_or("related_pin", "") == group.related_pin &&
        timing->value_or("timing_sense", "") == group.timing_sense && timing->value_or("when", "") == group.when)
      matches.push_back(timing);
  const std::string asked = "cell " + cell + " pin " + output + " timing (" + group_text(group) + ")";
  if (matches.empty()) fail(path, asked + " is not in the file");
  if (matches.size() > 1)
    fail(path, asked + " is written twice, at lines " + std::to_string(matches[0]->line) + " and " +
                   std::to_string(matches[1]->line));
  const liberty::Group& timing = *matches.front();

  // ECSM TABLE
  const bool rising = output_edge == arcs::Edge::rise;
  const std::string table_name = rising ? "rise_transition" : "fall_transition";
  EcsmSlope slope;
  slope.where = path + ":" + std::to_string(timing.line) + ": " + asked + " " + table_name;

  const auto tables = timing.children(table_name);
  if (tables.empty()) throw SlopeError(slope.where + " is missing");
  if (tables.size() > 1) throw SlopeError(slope.where + " is written twice");
  if (tables.front()->children("ecsm_waveform").empty()) throw SlopeError(slope.where + " has no ecsm_waveform");

  // CROSSINGS
  double t40 = 0, t60 = 0;
  try {
    const liberty::EcsmTable ecsm = liberty::read_ecsm(*tables.front());
    t40 = ecsm.crossing(0.4).interpolate(slew, load);
    t60 = ecsm.crossing(0.6).interpolate(slew, load);
  } catch (const std::exception& error) {
    pass_on(slope.where, path, error);
  }
  slope.t40 = t40 * header.time_scale;
  slope.t60 = t60 * header.time_scale;

  // A falling output crosses 0.6 of the supply first, so the order tells a swapped table apart
  const double step = rising ? slope.t60 - slope.t40 : slope.t40 - slope.t60;
  const std::string at = " in units of " + header.time_unit + ", at slew " + number(slew) + ", load " + number(load);
  if (step == 0) fail(slope.where, "t(0.6) equals t(0.4), both " + number(t40) + at);
  if (!(step > 0))
    fail(slope.where, std::string("t(0.6) comes ") + (rising ? "before" : "after") + " t(0.4) on a " +
                          (rising ? "rising" : "falling") + " output, " + number(t60) + " against " + number(t40) + at);
  slope.volts_per_second = 0.2 * vdd / step;
  return slope;
}

}  // namespace fawave::noise
