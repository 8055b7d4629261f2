#pragma once

#include <string>
#include <vector>

namespace fawave::report {

// a cell that `fawave char` did not write, from build/char/report.CORNER.json
struct LeftOut {
  std::string library;                       // hd, hdll
  std::string cell;                          // sky130_fd_sc_hd__nand2_8
  std::string corner;
  double ratio = 0;                          // worst unseen error over the bound
  std::string reason;
  std::string key() const;                   // fawave:left_out:CELL:CORNER
  std::string error() const;                 // "1.04 of the bound"
};

// throws on a missing file, garbled JSON or an entry without its fields
std::vector<LeftOut> read_left_out(const std::string& report_path);

// A left-out cell is listed when a row of signoff/pending has its key and names its error as
// key() and error() write them; returns the cells that are not, in report order
std::vector<LeftOut> unlisted(const std::vector<LeftOut>& cells, const std::string& pending_path);

}  // namespace fawave::report
