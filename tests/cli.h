#pragma once

#include <fcntl.h>
#include <signal.h>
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

// an empty folder of this process under the temporary folder, fawave_PREFIX_NAME_PID
inline std::filesystem::path scratch_folder(const std::string& prefix, const std::string& name) {
  namespace fs = std::filesystem;
  fs::path folder = fs::temp_directory_path() / ("fawave_" + prefix + "_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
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

// Starts the program in the background in the source tree by fork and exec, with default signal
// handling and its output in `output_path`. Without `own_group` it stays in the caller's process
// group, so that a signal it sent to its own group would reach the caller as well.
inline pid_t start_fawave(const std::vector<std::string>& arguments, const std::string& output_path,
                          const std::vector<std::pair<std::string, std::string>>& environment = {},
                          bool own_group = false) {
  pid_t pid = ::fork();
  if (pid != 0) return pid;
  if (own_group) ::setpgid(0, 0);
  for (int signal : {SIGTERM, SIGINT, SIGHUP}) ::signal(signal, SIG_DFL);
  sigset_t none;
  sigemptyset(&none);
  ::sigprocmask(SIG_SETMASK, &none, nullptr);
  for (const auto& [name, value] : environment) ::setenv(name.c_str(), value.c_str(), 1);
  int output = ::open(output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  ::dup2(output, 1);
  ::dup2(output, 2);
  if (::chdir(source_dir().c_str()) != 0) ::_exit(121);
  std::vector<std::string> words{FAWAVE_BINARY};
  words.insert(words.end(), arguments.begin(), arguments.end());
  std::vector<char*> argv;
  for (const auto& word : words) argv.push_back(const_cast<char*>(word.c_str()));
  argv.push_back(nullptr);
  ::execv(argv[0], argv.data());
  ::_exit(122);
}

// the exit status, or -1 where the program has not ended after `looks` looks 10 ms apart, when it is killed
inline int finish_fawave(pid_t pid, int looks) {
  int status = 0;
  for (int look = 0; look < looks; ++look) {
    if (::waitpid(pid, &status, WNOHANG) == pid) return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    ::usleep(10000);
  }
  ::kill(pid, SIGKILL);
  ::waitpid(pid, &status, 0);
  return -1;
}

}  // namespace fawave::cli_test
