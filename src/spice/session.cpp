#include "spice/session.h"

#include "spice/process.h"

#include <sys/wait.h>

#include <cctype>
#include <cerrno>
#include <cstring>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace fawave::spice {

namespace fs = std::filesystem;

std::string read_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw SessionError(path + ": cannot be read");
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_file(const std::string& path, const std::string& text) {
  auto parent = fs::path(path).parent_path();
  std::error_code error;
  if (!parent.empty()) fs::create_directories(parent, error);
  if (error) throw SessionError(path + ": cannot be written (" + parent.string() + ": " + error.message() + ")");
  std::string temporary = path + ".part";
  auto files = hold_files();
  {
    std::ofstream out(temporary, std::ios::binary);
    if (!out) throw SessionError(path + ": cannot be written (" + std::strerror(errno) + ")");
    out << text;
    if (!out) {
      fs::remove(temporary, error);
      throw SessionError(path + ": write failed");
    }
  }
  fs::rename(temporary, path, error);
  if (error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw SessionError(path + ": cannot be written (" + error.message() + ")");
  }
}

std::string render(const std::string& text, const std::map<std::string, std::string>& fields,
                   const std::string& source) {
  std::string out;
  std::set<std::string> used;
  size_t position = 0;
  for (;;) {
    size_t open = text.find("{{", position);
    if (open == std::string::npos) break;
    size_t close = text.find("}}", open);
    if (close == std::string::npos) throw SessionError(source + ": unclosed {{");
    std::string key = text.substr(open + 2, close - open - 2);
    auto found = fields.find(key);
    if (found == fields.end()) throw SessionError(source + ": no value for {{" + key + "}}");
    out += text.substr(position, open - position);
    out += found->second;
    used.insert(key);
    position = close + 2;
  }
  out += text.substr(position);
  for (const auto& [key, value] : fields)
    if (!used.count(key)) throw SessionError(source + ": field " + key + " is not in the template");
  return out;
}

std::map<std::string, double> read_log(const std::string& text, const std::string& log_name) {
  static const std::regex assignment(R"(^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)\s*$)");
  static const std::regex failure(
      R"((^|\W)(Error|ERROR|error:|failed|Fatal|fatal|TSTOP is invalid|interrupted|aborted|Timestep too small|singular matrix|too many args))");
  // a transient that a deck's own "stop when" ends prints the condition, then "pause requested" and
  // "interrupted" within the next lines; that interruption alone is the deck's intent
  static const std::regex stop_condition(R"(\d+\s*: condition met: stop\s+when )");
  static const std::regex stop_pause(R"(^doAnalyses: pause requested\s*$)");
  static const std::regex stop_interrupt(R"(^tran simulation interrupted\s*$)");
  const int stop_lines = 4;
  std::map<std::string, double> values;
  std::istringstream in(text);
  std::string line;
  int number = 0, stopped_at = -stop_lines - 1;
  bool paused = false;
  while (std::getline(in, line)) {
    ++number;
    if (std::regex_search(line, stop_condition)) {
      stopped_at = number;
      paused = false;
      continue;
    }
    if (number - stopped_at <= stop_lines) {
      if (!paused && std::regex_search(line, stop_pause)) {
        paused = true;
        continue;
      }
      if (paused && std::regex_search(line, stop_interrupt)) {
        stopped_at = -stop_lines - 1;
        paused = false;
        continue;
      }
    }
    if (std::regex_search(line, failure))
      throw SessionError(log_name + ":" + std::to_string(number) + ": " + line);
    std::smatch match;
    if (!std::regex_match(line, match, assignment)) continue;
    std::string value = match[2];
    if (value.empty()) throw SessionError(log_name + ":" + std::to_string(number) + ": empty value: " + line);
    char* end = nullptr;
    double number_value = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0') continue;  // not a measurement, e.g. a note line
    values[match[1]] = number_value;
  }
  return values;
}

std::string ngspice_program() {
  const char* program = std::getenv("FAWAVE_NGSPICE");
  return program && *program ? program : "ngspice";
}

SessionResult run_session(const std::string& deck_path, const std::vector<std::string>& expected) {
  fs::path deck = fs::absolute(deck_path);
  fs::path log = deck;
  log.replace_extension(".log");
  SessionResult result{deck.string(), log.string(), {}};
  int status = 0;
  try {
    status = run_program({ngspice_program(), "-b", deck.filename().string()}, deck.parent_path().string(),
                         log.filename().string(), {"OMP_NUM_THREADS=1"});
  } catch (const std::runtime_error& error) {
    throw SessionError(deck.string() + ": " + error.what());
  }
  if (WIFSIGNALED(status))
    throw SessionError(deck.string() + ": ngspice was ended by signal " + std::to_string(WTERMSIG(status)));
  if (!WIFEXITED(status)) throw SessionError(deck.string() + ": ngspice did not run to completion");
  std::string text;
  try {
    text = read_file(log.string());
  } catch (const SessionError&) {
    throw SessionError(deck.string() + ": ngspice wrote no log");
  }
  result.values = read_log(text, log.string());
  if (WEXITSTATUS(status) != 0)
    throw SessionError(log.string() + ": ngspice exited with status " + std::to_string(WEXITSTATUS(status)));
  for (const auto& name : expected)
    if (!result.values.count(name)) throw SessionError(log.string() + ": no value for " + name);
  return result;
}

}  // namespace fawave::spice
