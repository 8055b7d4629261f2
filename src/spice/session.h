#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fawave::spice {

struct SessionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct SessionResult {
  std::string deck;
  std::string log;
  std::map<std::string, double> values;  // every "name = number" line that ngspice printed
};

// renders {{key}} fields of a template; an unknown or unused key is an error
std::string render(const std::string& text, const std::map<std::string, std::string>& fields,
                   const std::string& source);
std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);

// reads an ngspice batch log; any "Error" line, a failed measure, a list too long for `set`, a failed or
// interrupted analysis, or an empty value throws, naming the log and the line
std::map<std::string, double> read_log(const std::string& text, const std::string& log_name);

// runs `ngspice -b deck` in its folder with one thread, then read_log();
// every name in `expected` must be present
SessionResult run_session(const std::string& deck_path, const std::vector<std::string>& expected);

std::string ngspice_program();  // $FAWAVE_NGSPICE or ngspice

}  // namespace fawave::spice
