#include "spice/process.h"

#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <condition_variable>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <set>
#include <stdexcept>
#include <thread>

extern char** environ;

namespace fawave::spice {

namespace fs = std::filesystem;

namespace {

// SESSIONS
struct Sessions {
  std::mutex lock;
  std::set<pid_t> groups;                    // each child leads its own group, so its pid is the group id
  bool stopping = false;
  std::condition_variable never;
};

Sessions& sessions() {
  static Sessions* state = new Sessions;     // never destroyed: the interrupt thread may outlive main
  return *state;
}

// A thread that meets an interrupt in progress waits here until fawave exits, so that it neither
// starts a session nor reports the end of one that the interrupt killed.
[[noreturn]] void wait_for_exit(std::unique_lock<std::mutex>& guard) {
  for (;;) sessions().never.wait(guard);
}

std::mutex& file_mutex() {
  static std::mutex* lock = new std::mutex;
  return *lock;
}

struct Notes {
  std::mutex lock;
  std::string cache_folder;
  std::vector<std::string> result_folders;
  std::atomic<unsigned long> cached{0};
};

Notes& notes() {
  static Notes* state = new Notes;
  return *state;
}

const std::vector<std::pair<int, const char*>> watched = {{SIGTERM, "SIGTERM"}, {SIGINT, "SIGINT"}, {SIGHUP, "SIGHUP"}};

std::string signal_name(int number) {
  for (const auto& [signal, name] : watched)
    if (signal == number) return name;
  return "signal " + std::to_string(number);
}

// ENVIRONMENT
// the caller's environment with each NAME=value of `changes` put in place of its NAME
std::vector<std::string> environment_with(const std::vector<std::string>& changes) {
  std::vector<std::string> out;
  for (char** entry = environ; entry && *entry; ++entry) {
    std::string text = *entry;
    std::string name = text.substr(0, text.find('='));
    bool changed = false;
    for (const auto& change : changes)
      if (change.substr(0, change.find('=')) == name) changed = true;
    if (!changed) out.push_back(text);
  }
  out.insert(out.end(), changes.begin(), changes.end());
  return out;
}

struct SpawnSetup {
  posix_spawn_file_actions_t actions;
  posix_spawnattr_t attributes;
  SpawnSetup() {
    posix_spawn_file_actions_init(&actions);
    posix_spawnattr_init(&attributes);
  }
  ~SpawnSetup() {
    posix_spawn_file_actions_destroy(&actions);
    posix_spawnattr_destroy(&attributes);
  }
};

void interrupt(int signal) {
  auto& state = sessions();
  std::vector<pid_t> groups;
  {
    std::lock_guard<std::mutex> guard(state.lock);
    state.stopping = true;
    groups.assign(state.groups.begin(), state.groups.end());
  }

  // The sessions' own threads reap them. SIGKILL follows where a session outlives 200 looks at
  // 10 ms apart.
  auto ended = [&state] {
    for (int look = 0; look < 200; ++look) {
      {
        std::lock_guard<std::mutex> guard(state.lock);
        if (state.groups.empty()) return true;
      }
      ::usleep(10000);
    }
    return false;
  };
  for (pid_t group : groups) ::kill(-group, SIGTERM);
  if (!ended()) {
    for (pid_t group : groups) ::kill(-group, SIGKILL);
    ended();
  }

  auto files = hold_files();
  files.release();  // kept until exit
  auto& note = notes();
  std::string cache_folder;
  {
    std::lock_guard<std::mutex> guard(note.lock);
    cache_folder = note.cache_folder;
  }
  remove_empty_result_folders();

  std::cout.flush();
  std::string line = interrupt_line(signal, cache_folder, note.cached.load()) + "\n";
  ssize_t ignored = ::write(STDERR_FILENO, line.data(), line.size());
  (void)ignored;
  ::_exit(128 + signal);
}

}  // namespace

// CHILD PROCESSES
int run_program(const std::vector<std::string>& arguments, const std::string& folder, const std::string& output_path,
                const std::vector<std::string>& environment, std::string* captured) {
  if (arguments.empty()) throw std::invalid_argument("run_program: no program");
  std::vector<char*> argv;
  for (const auto& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
  argv.push_back(nullptr);
  std::vector<std::string> environment_text = environment_with(environment);
  std::vector<char*> envp;
  for (const auto& entry : environment_text) envp.push_back(const_cast<char*>(entry.c_str()));
  envp.push_back(nullptr);

  SpawnSetup setup;
  int pipe_ends[2] = {-1, -1};
  if (!folder.empty()) posix_spawn_file_actions_addchdir_np(&setup.actions, folder.c_str());
  posix_spawn_file_actions_addopen(&setup.actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0);
  if (output_path.empty()) {
    if (!captured) throw std::invalid_argument("run_program: no output file and nowhere to capture");
    if (::pipe2(pipe_ends, O_CLOEXEC) != 0) throw std::runtime_error(arguments[0] + ": no pipe: " + std::strerror(errno));
    posix_spawn_file_actions_adddup2(&setup.actions, pipe_ends[1], STDOUT_FILENO);
  } else {
    posix_spawn_file_actions_addopen(&setup.actions, STDOUT_FILENO, output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC,
                                     0644);
  }
  posix_spawn_file_actions_adddup2(&setup.actions, STDOUT_FILENO, STDERR_FILENO);

  sigset_t none, defaults;
  sigemptyset(&none);
  sigemptyset(&defaults);
  for (const auto& [signal, name] : watched) sigaddset(&defaults, signal);
  posix_spawnattr_setsigmask(&setup.attributes, &none);
  posix_spawnattr_setsigdefault(&setup.attributes, &defaults);
  posix_spawnattr_setpgroup(&setup.attributes, 0);
  posix_spawnattr_setflags(&setup.attributes, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF);

  auto& state = sessions();
  std::unique_lock<std::mutex> guard(state.lock);
  if (state.stopping) wait_for_exit(guard);
  pid_t pid = 0;
  int error = ::posix_spawnp(&pid, argv[0], &setup.actions, &setup.attributes, argv.data(), envp.data());
  if (pipe_ends[1] >= 0) ::close(pipe_ends[1]);
  if (error != 0) {
    if (pipe_ends[0] >= 0) ::close(pipe_ends[0]);
    throw std::runtime_error(arguments[0] + " could not be started: " + std::strerror(error));
  }
  state.groups.insert(pid);
  guard.unlock();

  if (pipe_ends[0] >= 0) {
    char buffer[4096];
    for (;;) {
      ssize_t count = ::read(pipe_ends[0], buffer, sizeof buffer);
      if (count > 0) captured->append(buffer, count);
      else if (count == 0 || errno != EINTR) break;
    }
    ::close(pipe_ends[0]);
  }
  int status = 0;
  while (::waitpid(pid, &status, 0) == -1 && errno == EINTR) {
  }

  guard.lock();
  state.groups.erase(pid);
  if (state.stopping) wait_for_exit(guard);
  return status;
}

// FILES
std::unique_lock<std::mutex> hold_files() { return std::unique_lock<std::mutex>(file_mutex()); }

// SIGNALS
void watch_signals() {
  sigset_t set;
  sigemptyset(&set);
  for (const auto& [signal, name] : watched) {
    struct sigaction current {};
    if (::sigaction(signal, nullptr, &current) == 0 && current.sa_handler == SIG_IGN) continue;
    sigaddset(&set, signal);
  }
  pthread_sigmask(SIG_BLOCK, &set, nullptr);
  std::thread([set] {
    int signal = 0;
    while (::sigwait(&set, &signal) != 0) {
    }
    interrupt(signal);
  }).detach();
}

void note_cache_folder(const std::string& folder) {
  std::lock_guard<std::mutex> guard(notes().lock);
  notes().cache_folder = folder;
}

void note_cached_session() { ++notes().cached; }

void note_result_folder(const std::string& folder) {
  std::lock_guard<std::mutex> guard(notes().lock);
  notes().result_folders.push_back(folder);
}

void remove_empty_result_folders() {
  std::lock_guard<std::mutex> guard(notes().lock);
  auto& folders = notes().result_folders;
  for (auto folder = folders.rbegin(); folder != folders.rend(); ++folder) {
    std::error_code error;
    if (fs::is_directory(*folder, error) && fs::is_empty(*folder, error)) fs::remove(*folder, error);
  }
  folders.clear();
}

std::string interrupt_line(int signal, const std::string& cache_folder, unsigned long cached) {
  std::string line = "fawave: stopped by " + signal_name(signal) + "; ";
  if (cache_folder.empty()) return line + "this command keeps no cache, so a rerun starts from the beginning";
  if (cached == 0)
    return line + "no session of this run had finished, so nothing was added to " + cache_folder +
           ", and the same command run again starts its sessions afresh";
  return line + std::to_string(cached) + (cached == 1 ? " session" : " sessions") + " of this run finished and " +
         (cached == 1 ? "is" : "are") + " cached in " + cache_folder + ", and the same command run again reads " +
         (cached == 1 ? "it" : "them") + " from there";
}

}  // namespace fawave::spice
