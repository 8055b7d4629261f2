#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/arcs.h"
#include "char/table.h"
#include "kit/kit.h"
#include "liberty/writer.h"
#include "spice/cache.h"

namespace fawave::characterise {

struct Options {
  std::string kit_root;
  std::vector<std::string> corners;
  std::vector<std::string> cells;            // base names, xnor2_1
  std::vector<std::string> libraries{"hd", "hdll"};
  std::string netlist = "extracted";         // or plain
  std::string netlist_file;                  // in place of either, a netlist holding the cell's .subckt
  std::string models_file;                   // in place of the kit's combined models, a model file with a
                                             // .lib section named after the corner's process (fawave point)
  std::string extracted_dir = "build/extracted";
  std::string work_dir = "build/char";
  std::string out_dir = "lib";
  std::string deck_dir = "decks";
  size_t jobs = 1;
  int max_rounds = 4;
  table::Bound bound;                        // the specification's 5 % or 2 ps
  double max_step_scale = 1.0;               // time step study only
  std::string cache_dir = "build/cache";     // empty: no cache
  bool fresh = false;                        // simulate again, replacing cached sessions
};

// ECSM supply fractions
const std::vector<double>& ecsm_fractions();

// THREE-STATE OUTPUTS
// A three-state output's load index is the total net capacitance, its own pin capacitance
// included, so a deck loads it with the index less that capacitance (design review R1). An index
// at or below the capacitance is an error. Library units.
double deck_load(double index, double pin_capacitance);

// The pin's off-state capacitance, from its charge over swing in each state that turns the driver
// off: the largest of those states for each edge.
liberty::PinCapacitance off_state_capacitance(const std::vector<liberty::PinCapacitance>& states);

// The load index of a three-state output's groups: the shipped index less the shipped pin
// capacitance (the kit's loads outside the pin) plus ours, the larger of its edges, so that every
// deck load is at least the kit's smallest outside load. Library units.
std::vector<double> three_state_loads(const std::vector<double>& shipped, double shipped_capacitance,
                                      const liberty::PinCapacitance& ours);

// Disable delay (design review R3): the output is held by an ideal source at the rail it was not
// driven to, and the driver is off where its current into that source last crosses this fraction
// of its value before the edge. Both were chosen against the kit's tables at tt_025C_1v80
// (doc/method.md, "Disable delay").
const double disable_fraction = 0.08;

// the delay of a disable arc from the input's threshold crossing and the output current's last
// crossing of the fraction (seconds, amperes into the holding source's positive node). The driver
// must pull the way the edge says at the start (rise: the output was low, so current flows out of
// the source into the pin; fall: into the source) and be off at the end, or it throws.
double disable_delay(arcs::Edge output_edge, double input_crossing, double off_crossing, double start_current,
                     double end_current, double time_scale);

// an output must start at the rail its edge leaves: within the first ECSM fraction of the supply
// of it, or it throws
void check_start(arcs::Edge output_edge, double voltage, double vdd);

struct Measured {
  double delay = 0;                          // library time unit
  double transition = 0;
  std::vector<double> ecsm;                  // at ecsm_fractions(), from the input threshold
  double edge = 0;                           // seconds from 10 to 90 % of the supply, in the run kept
  bool again = false;                        // run a second time: the edge held fewer than forty steps
  bool copied = false;                       // a disable arc's value at another load of the same slew
  size_t longer = 0;                         // runs again with twice the stop time: the output had ended short
                                             // of the last ECSM fraction
};

// ngspice's `set` takes at most 998 words, so one sweep of a deck holds at most this many points, and
// an arc with more is split into several sweeps of the same session
const size_t max_sweep_points = 900;
// a point whose output ends short of the last ECSM fraction runs again with twice the stop time, at
// most this many times, before its session fails
const size_t max_longer_runs = 3;

// the sweeps of one arc's `points`: the first point (0-based) and the count of each, in order, each
// holding max_sweep_points but the last
std::vector<std::pair<size_t, size_t>> split_sweeps(size_t points);

// the count of longer runs that a sweep printed for one point: a whole number from 0 to
// max_longer_runs, or it throws
size_t longer_count(double value);

// The output edge expected at each point of one arc's sweep, which sets the point's largest time
// step before its run. Points are in run order. Each point takes the nearest point below it (slew
// and load both no larger, distance the sum of the log ratios) among `known`, earlier rounds' points
// with their measured edges, and the sweep's earlier points; at equal distance the shorter known
// edge, then a known point before a point of the sweep, then the sweep's earlier point. A point with
// none below expects `first_edge`.
struct StepPlan {
  std::vector<size_t> neighbour;             // 1-based point of this sweep whose edge is taken; 0: none
  std::vector<double> expected;              // seconds, where neighbour is 0
};
StepPlan plan_steps(const std::vector<std::pair<double, double>>& points,
                    const std::map<std::pair<double, double>, double>& known, double first_edge);

// the session of each of `arcs` edge arcs when a round is split into `sessions`, arc k in session k mod n
std::vector<std::vector<size_t>> split_arcs(size_t arcs, size_t sessions);

struct Unseen {
  double ratio = 0;                          // worst error over its bound
  double error_pct = 0;
  double error_ps = 0;
  std::string where;                         // arc, table and point
  size_t group = 0;                          // timing group in shipped order
  std::string kind;                          // delay, transition or ecsm
  std::string table;                         // cell_rise, rise_transition ...; for ecsm the transition table
  double fraction = 0;                       // of the supply, ecsm only
  double slew = 0, load = 0;                 // library units
  double interpolated = 0, simulated = 0;    // library time unit
  size_t points = 0;                         // comparisons made
};

// keeps the candidate where its error over the bound is larger
void keep_worst(Unseen& worst, const Unseen& candidate);
// the same, counting the comparisons of both
void add_unseen(Unseen& total, const Unseen& part);

// One written quantity of a timing group: its table on the group's grid, and the simulated value at
// each unseen point. ECSM waveforms give one quantity per supply fraction, the crossing time.
struct Quantity {
  std::string kind;                          // delay, transition or ecsm
  std::string table;                         // cell_rise ...; for ecsm the transition table holding the waveforms
  double fraction = 0;                       // ecsm only
  table::Table written;
  std::map<std::pair<double, double>, double> simulated;  // library time unit
};

// The points a round simulates for one grid: the grid, the midpoint of every interval along each
// axis at each index value of the other, and the centre of every grid cell (both axes at once);
// sorted by slew, then load
std::vector<std::pair<double, double>> round_points(const std::vector<double>& slews, const std::vector<double>& loads);

// The unseen points of one group against its written tables. A single-axis midpoint that misses by
// more than half the bound joins its axis; a cell centre that does adds only the axis whose two
// neighbouring single-axis midpoints (of the same quantity) miss more, the slew axis on a tie.
struct Refinement {
  std::set<double> slews, loads;             // joining the group's index
  Unseen delay, transition, ecsm;            // worst of each kind
  Unseen worst() const;                      // over the kinds
};
// The header gives the time scale and the units of the points named in `where`.
Refinement check_unseen(const std::vector<double>& slews, const std::vector<double>& loads,
                        const std::vector<Quantity>& quantities, const table::Bound& bound, const kit::Header& header,
                        size_t group, const std::string& label);

// one timing group's own index after refinement
struct GroupGrid {
  std::string related_pin, when;
  std::vector<double> slews, loads;
  size_t points = 0;                         // simulated for each edge arc of the group
};

struct CellReport {
  std::string library, corner, cell;
  size_t edge_arcs = 0, groups = 0, rounds = 0, points = 0;  // points: over the groups
  size_t transients = 0, run_again = 0;      // points times edge arcs, and how many ran a second time
  size_t run_longer = 0, longer_runs = 0;    // transients run again for their stop time, and those runs
  size_t capacitance_longer_runs = 0;        // the same runs of the capacitance sweeps
  double largest_transition = 0;             // over the written transition tables, library time unit
  double largest_slew = 0;                   // the largest slew of the cell's grids
  size_t largest_arc_round = 0;              // the most points one edge arc ran in one round
  size_t split_arc_rounds = 0;               // arc rounds of more than max_sweep_points, run as several sweeps
  size_t sessions = 0;                       // ngspice sessions, each loading the models once
  double session_seconds = 0;                // their run times added, one thread each
  std::vector<GroupGrid> grids;              // in shipped order
  Unseen unseen;                             // worst over the kinds
  Unseen delay, transition, ecsm;
  bool written = false;
  std::string reason;                        // why a cell was left out
  size_t cached_units = 0;                   // arc sweeps and capacitance sweeps read from the cache
  double seconds = 0;
  std::string file;
};

// the electrical setting of one library and corner, from its shipped header
struct Setting {
  std::string library;                       // hd, hdll
  kit::Corner corner;
  kit::Header header;                        // of the nearest shipped corner
  std::string header_file;
  std::string models;
  spice::RunSetup run_setup;                 // how ngspice runs the models' section; its init is every
                                             // run folder's .spiceinit (spice::init_text)
};

// one cell of one library at one corner, as char runs it
struct CellJob {
  std::string library;                       // hd, hdll
  std::string base;                          // xnor2_1
  std::string cell;                          // sky130_fd_sc_hdll__xnor2_1
  std::string library_name;                  // sky130_fd_sc_hdll
  std::string cdl;
  Setting setting;
};

// the first of each value, in order
std::vector<std::string> without_repeats(const std::vector<std::string>& values);

// every corner, library and cell of `options`, in that order of loops. A value given twice makes one
// job, so no two jobs write the same file.
std::vector<CellJob> make_jobs(const Options& options);

// ramp length per unit of Liberty slew for the library's thresholds and derate
double ramp_per_slew(const kit::Header& header);

// delay, transition and ECSM times from the crossings of one point (seconds)
Measured measure(double input_crossing, const std::vector<double>& fractions, const std::vector<double>& crossings,
                 arcs::Edge output_edge, const kit::Header& header);

// index of the side state with the largest delay at a table entry
size_t slowest(const std::vector<double>& delays);

std::vector<CellReport> run(const Options& options);

// one cell's line of char's output, with times in the library's unit of `header`
std::string format_summary(const CellReport& report, const kit::Header& header);

// one cell's entry of build/char/report.CORNER.json; "extrapolated" holds the corner's reason, empty
// inside, and "run_setup" how ngspice ran (the fingerprint in the written file and its three parts)
nlohmann::json report_entry(const CellReport& report, const Setting& setting);

// An earlier report.CORNER.json with this run's entries put in place of those of the same library
// and cell, ordered by library and cell. A garbled earlier report, or an entry without library
// and cell, throws naming `earlier_path`.
nlohmann::json merged_report(const std::string& earlier_text, const std::string& earlier_path,
                             const nlohmann::json& entries);

// one session over some points of every edge arc of one cell, for tests and hand checks
struct PointRun {
  std::vector<arcs::EdgeArc> arcs;
  std::vector<std::vector<Measured>> results;  // [arc][point]
  kit::Header header;
  size_t sessions = 0, cached_units = 0;
};
// `sessions` splits the arcs as a round's free workers would; a slew or load that is not positive fails
// before any run
PointRun simulate_points(const Options& options, const std::vector<std::pair<double, double>>& points,
                         size_t sessions = 1);

// one cell as char sets it up, for the commands that simulate it otherwise (noise)
struct CellSetup {
  Setting setting;
  std::string cell;                          // sky130_fd_sc_hdll__xnor2_1
  kit::CellShape shape;
  std::vector<arcs::ArcGroup> groups;
  std::vector<arcs::EdgeArc> arcs;
  std::string netlist;                       // absolute path
  std::vector<std::string> ports;            // .subckt order
  std::map<std::string, double> supplies;    // pg pin to volts at the corner
  std::string output;
};
// exactly one library, corner and cell in `options`
CellSetup setup_cell(const Options& options);

// RUN SET-UP
// how char would run ngspice now at `corner` with the kit's combined models
spice::RunSetup current_setup(const std::string& kit_root, const std::string& corner);

// Every per-cell file must carry the run set-up that char would use now at its corner. A file with
// another fingerprint, or none, throws naming the file and the `fawave char` command that rewrites
// it (design review STALE-MODE); so does a file whose library or cell name does not parse.
void require_current_setup(const std::vector<std::string>& files, const std::string& kit_root);

// each arc and point of a run: slew, load, delay, transition, edge and ECSM times in the library's units,
// whether the point ran a second time and its longer runs, one line each under a header line that
// names the units, for `fawave point`
std::string format_points(const PointRun& run, const std::vector<std::pair<double, double>>& points);

}  // namespace fawave::characterise
