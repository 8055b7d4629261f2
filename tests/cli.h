#pragma once

#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fawave::cli_test {

// exit status and both output streams of one run of the program
struct CliRun {
  int status = -1;                           // exit status; -1 when it did not exit
  std::string output;
};

inline std::string source_dir() {
#ifdef FAWAVE_SOURCE_DIR
  return FAWAVE_SOURCE_DIR;
#else
  return ".";
#endif
}

inline std::string quoted(const std::string& text) {
  std::string out = "'";
  for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

// `folder` is where the program runs, the source tree unless given
inline CliRun run_fawave(const std::vector<std::string>& arguments, const std::string& folder = "",
                         const std::string& environment = "") {
  namespace fs = std::filesystem;
  const fs::path output = fs::temp_directory_path() /
                          ("fawave_cli_" + std::to_string(::getpid()) + "_" + std::to_string(std::rand()) + ".out");
  std::string command = "cd " + quoted(folder.empty() ? source_dir() : folder) + " && " + environment + " " +
                        quoted(FAWAVE_BINARY);
  for (const std::string& argument : arguments) command += " " + quoted(argument);
  command += " > " + quoted(output.string()) + " 2>&1 < /dev/null";

  CliRun run;
  const int status = std::system(command.c_str());
  if (status != -1 && WIFEXITED(status)) run.status = WEXITSTATUS(status);
  std::ifstream in(output);
  std::ostringstream text;
  text << in.rdbuf();
  run.output = text.str();
  fs::remove(output);
  return run;
}

}  // namespace fawave::cli_test
