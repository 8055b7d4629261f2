#pragma once

#include <mutex>
#include <string>
#include <vector>

namespace fawave::spice {

// CHILD PROCESSES
// Runs `arguments` (the program found on PATH) in `folder` with stdin from /dev/null and stdout
// and stderr into `output_path`, or into `captured` where output_path is empty. Each child gets a
// process group of its own, so that a signal sent to fawave's group (a terminal's Ctrl-C, or make
// ending a job) never reaches a session directly, and the session can be ended by its group id.
// Returns the wait status. A child that cannot be started throws std::runtime_error.
int run_program(const std::vector<std::string>& arguments, const std::string& folder, const std::string& output_path,
                const std::vector<std::string>& environment = {}, std::string* captured = nullptr);

// FILES
// Held while a result file or cache entry is written and renamed into place, and taken for good
// by an interrupt before fawave exits, so that no file is left half written.
std::unique_lock<std::mutex> hold_files();

// SIGNALS
// Blocks SIGTERM, SIGINT and SIGHUP in the calling thread, which every thread started later
// inherits, and starts one thread that waits for them. On a signal that thread ends every
// session's process group (never fawave's own), waits until no file is being written, removes
// the empty result folders registered below, prints one line with the signal and what is
// cached, and exits with 128 plus the signal's number. A signal that was ignored when fawave
// started (nohup) stays ignored. Call before any other thread starts.
void watch_signals();

// what the interrupt line says about the cache; an empty folder means the command keeps none
void note_cache_folder(const std::string& folder);
void note_cached_session();

// a folder that a run made for its results, removed at an interrupt when it is still empty
void note_result_folder(const std::string& folder);

// removes the noted folders that hold no file, the last noted first, and forgets every one
void remove_empty_result_folders();

// the line printed at an interrupt, for tests
std::string interrupt_line(int signal, const std::string& cache_folder, unsigned long cached);

}  // namespace fawave::spice
