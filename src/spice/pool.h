#pragma once

#include <condition_variable>
#include <functional>
#include <mutex>
#include <string>
#include <vector>

namespace fawave::spice {

// runs every job on `workers` threads; job(index, worker) gets its worker's number so
// that it can keep to its own run folder. The first exception is rethrown after all end.
void run_pool(size_t jobs, size_t workers, const std::function<void(size_t, size_t)>& job);

// the cores of the calling thread's CPU affinity (as taskset sets it), or of the machine where
// the affinity cannot be read
size_t default_workers();

// The run folders' numbers, each held by one session at a time. A cell's thread holds one
// for its whole run and borrows the free ones for a round, so the last cells of a run use
// every worker.
class Workers {
 public:
  explicit Workers(size_t count);
  size_t take();                                   // waits until a number is free
  std::vector<size_t> take_free(size_t most);      // up to `most` numbers that are free now
  void give(size_t number);
  void give(const std::vector<size_t>& numbers);

 private:
  size_t count_;
  std::vector<bool> busy_;
  std::mutex lock_;
  std::condition_variable freed_;
};

}  // namespace fawave::spice
