#include "spice/pool.h"

#include <sched.h>

#include <atomic>
#include <exception>
#include <mutex>
#include <stdexcept>
#include <string>
#include <thread>

namespace fawave::spice {

size_t default_workers() {
  cpu_set_t allowed;
  CPU_ZERO(&allowed);
  if (::sched_getaffinity(0, sizeof allowed, &allowed) == 0 && CPU_COUNT(&allowed) > 0)
    return static_cast<size_t>(CPU_COUNT(&allowed));

  // a machine of more than CPU_SETSIZE cores fails the call above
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

Workers::Workers(size_t count) : count_(count == 0 ? 1 : count), busy_(count_, false) {}

size_t Workers::take() {
  std::unique_lock<std::mutex> guard(lock_);
  for (;;) {
    for (size_t number = 0; number < count_; ++number)
      if (!busy_[number]) {
        busy_[number] = true;
        return number;
      }
    freed_.wait(guard);
  }
}

std::vector<size_t> Workers::take_free(size_t most) {
  std::lock_guard<std::mutex> guard(lock_);
  std::vector<size_t> taken;
  for (size_t number = 0; number < count_ && taken.size() < most; ++number)
    if (!busy_[number]) {
      busy_[number] = true;
      taken.push_back(number);
    }
  return taken;
}

void Workers::give(size_t number) {
  {
    std::lock_guard<std::mutex> guard(lock_);
    if (number >= count_ || !busy_[number])
      throw std::logic_error("worker " + std::to_string(number) + " was given back but not taken");
    busy_[number] = false;
  }
  freed_.notify_all();
}

void Workers::give(const std::vector<size_t>& numbers) {
  for (size_t number : numbers) give(number);
}

}  // namespace fawave::spice
