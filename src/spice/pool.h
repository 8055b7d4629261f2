#pragma once

#include <functional>
#include <string>
#include <vector>

namespace fawave::spice {

// runs every job on `workers` threads; job(index, worker) gets its worker's number so
// that it can keep to its own run folder. The first exception is rethrown after all end.
void run_pool(size_t jobs, size_t workers, const std::function<void(size_t, size_t)>& job);

size_t default_workers();

}  // namespace fawave::spice
