#include <gtest/gtest.h>

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "spice/process.h"

namespace fs = std::filesystem;
using fawave::cli_test::source_dir;

namespace {

std::string text_of(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<pid_t> pids_in(const fs::path& path) {
  std::vector<pid_t> pids;
  std::ifstream in(path);
  for (long pid; in >> pid;) pids.push_back(static_cast<pid_t>(pid));
  return pids;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

// A char run of hd inv_1 with a sleeping stand-in for ngspice, started by fork and exec. Without
// `own_group` fawave stays in this test's process group, so that a signal fawave sent to its own
// group would end the test as well.
struct StandInRun {
  fs::path folder;
  pid_t pid = -1;
  int status = -1;                           // wait status while sessions start

  StandInRun(const std::string& name, bool own_group) {
    folder = fs::temp_directory_path() / ("fawave_signal_" + name + "_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    const std::string stand_in = source_dir() + "/tests/cases/signal/sleeping_ngspice.sh";
    pid = fawave::cli_test::start_fawave(
        {"char", "--cells", "inv_1", "--library", "hd", "--corner", "tt_025C_1v80", "--jobs", "2", "--out",
         (folder / "lib").string(), "--work", (folder / "work").string(), "--cache", (folder / "cache").string()},
        (folder / "output").string(), {{"FAWAVE_NGSPICE", stand_in}, {"FAWAVE_TEST_PIDS", (folder / "pids").string()}},
        own_group);
  }

  // both sessions started: two process ids written, looked for at most 3000 times 10 ms apart
  bool sessions_started() {
    for (int look = 0; look < 3000; ++look) {
      if (pids_in(folder / "pids").size() >= 2) return true;
      if (::waitpid(pid, &status, WNOHANG) == pid) return false;
      ::usleep(10000);
    }
    return false;
  }

  // the exit status, or -1 where fawave is still running after 1000 looks 10 ms apart
  int finish() {
    int code = fawave::cli_test::finish_fawave(pid, 1000);
    if (code == -1)
      for (pid_t session : pids_in(folder / "pids")) ::kill(session, SIGKILL);
    return code;
  }

  ~StandInRun() { fs::remove_all(folder); }
};

void expect_clean_interrupt(const std::string& name, int signal, const std::string& signal_name, bool to_group) {
  StandInRun run(name, to_group);
  ASSERT_TRUE(run.sessions_started()) << text_of(run.folder / "output");
  ASSERT_EQ(::kill(to_group ? -run.pid : run.pid, signal), 0);
  EXPECT_EQ(run.finish(), 128 + signal) << text_of(run.folder / "output");

  // the one line
  auto lines = lines_of(text_of(run.folder / "output"));
  std::vector<std::string> stopped;
  for (const auto& line : lines)
    if (line.rfind("fawave: ", 0) == 0) stopped.push_back(line);
  ASSERT_EQ(stopped.size(), 1u) << text_of(run.folder / "output");
  EXPECT_EQ(stopped[0], fawave::spice::interrupt_line(signal, (run.folder / "cache").string(), 0));
  EXPECT_NE(stopped[0].find("stopped by " + signal_name), std::string::npos);

  // no session left, by process id
  auto sessions = pids_in(run.folder / "pids");
  EXPECT_EQ(sessions.size(), 2u);
  for (pid_t session : sessions) {
    errno = 0;
    EXPECT_EQ(::kill(session, 0), -1) << "session " << session << " still runs after " << signal_name;
    EXPECT_EQ(errno, ESRCH);
  }

  // no partial file, and no result folder
  for (const auto& entry : fs::recursive_directory_iterator(run.folder))
    EXPECT_NE(entry.path().extension(), ".part") << entry.path();
  EXPECT_FALSE(fs::exists(run.folder / "lib")) << "an empty result folder is left";
  EXPECT_TRUE(fs::is_empty(run.folder / "cache"));
}

}  // namespace

// SIGNALS
TEST(Signals, TermToFawaveAloneEndsItsSessions) { expect_clean_interrupt("term", SIGTERM, "SIGTERM", false); }

TEST(Signals, IntToFawaveAloneEndsItsSessions) { expect_clean_interrupt("int", SIGINT, "SIGINT", false); }

TEST(Signals, HupToFawaveAloneEndsItsSessions) { expect_clean_interrupt("hup", SIGHUP, "SIGHUP", false); }

// Ctrl-C at a terminal: SIGINT to fawave's whole group, which holds none of its sessions
TEST(Signals, IntToFawavesGroupEndsItsSessions) { expect_clean_interrupt("group", SIGINT, "SIGINT", true); }

TEST(Signals, LineSaysWhatIsCached) {
  using fawave::spice::interrupt_line;
  EXPECT_EQ(interrupt_line(SIGTERM, "build/cache", 3),
            "fawave: stopped by SIGTERM; 3 sessions of this run finished and are cached in build/cache, and the same "
            "command run again reads them from there");
  EXPECT_EQ(interrupt_line(SIGINT, "build/cache", 1),
            "fawave: stopped by SIGINT; 1 session of this run finished and is cached in build/cache, and the same "
            "command run again reads it from there");
  EXPECT_NE(interrupt_line(SIGHUP, "build/cache", 0).find("nothing was added to build/cache"), std::string::npos);
  EXPECT_NE(interrupt_line(SIGHUP, "", 0).find("keeps no cache"), std::string::npos);
}

// PROGRAMS
TEST(Programs, ChildGetsAGroupOfItsOwn) {
  std::string output;
  int status = fawave::spice::run_program({"sh", "-c", "ps -o pgid= -p $$; echo $$"}, "", "", {}, &output);
  ASSERT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << output;
  std::istringstream words(output);
  long group = 0, pid = 0;
  ASSERT_TRUE(words >> group >> pid) << output;
  EXPECT_EQ(group, pid);
  EXPECT_NE(group, static_cast<long>(::getpgrp()));
}

TEST(Programs, MissingProgramFailsNamingIt) {
  std::string output;
  try {
    fawave::spice::run_program({"/nonexistent/nokit_ngspice", "-v"}, "", "", {}, &output);
    ADD_FAILURE() << "a missing program ran";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("/nonexistent/nokit_ngspice could not be started"), std::string::npos)
        << error.what();
  }
}

TEST(Programs, ExitStatusAndEnvironmentReachTheCaller) {
  std::string output;
  int status = fawave::spice::run_program({"sh", "-c", "echo $FAWAVE_TEST_WORD; exit 3"}, "/", "",
                                          {"FAWAVE_TEST_WORD=seen"}, &output);
  ASSERT_TRUE(WIFEXITED(status));
  EXPECT_EQ(WEXITSTATUS(status), 3);
  EXPECT_EQ(output, "seen\n");
}
