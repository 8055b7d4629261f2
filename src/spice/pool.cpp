#include "spice/pool.h"

#include <atomic>
#include <exception>
#include <mutex>
#include <thread>

namespace fawave::spice {

size_t default_workers() {
  unsigned cores = std::thread::hardware_concurrency();
  return cores == 0 ? 1 : cores;
}

void run_pool(size_t jobs, size_t workers, const std::function<void(size_t, size_t)>& job) {
  if (workers == 0) workers = 1;
  std::atomic<size_t> next{0};
  std::mutex lock;
  std::vector<std::exception_ptr> failures(jobs);
  std::vector<std::thread> threads;
  for (size_t worker = 0; worker < std::min(workers, jobs); ++worker) {
    threads.emplace_back([&, worker] {
      for (size_t index = next++; index < jobs; index = next++) {
        try {
          job(index, worker);
        } catch (...) {
          std::lock_guard<std::mutex> guard(lock);
          failures[index] = std::current_exception();
        }
      }
    });
  }
  for (auto& thread : threads) thread.join();
  for (auto& failure : failures)
    if (failure) std::rethrow_exception(failure);
}

}  // namespace fawave::spice
