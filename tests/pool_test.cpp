#include <gtest/gtest.h>

#include <sched.h>

#include <vector>

#include "spice/pool.h"

using namespace fawave;

namespace {

std::vector<int> allowed_cores(const cpu_set_t& set) {
  std::vector<int> cores;
  for (int core = 0; core < CPU_SETSIZE; ++core)
    if (CPU_ISSET(core, &set)) cores.push_back(core);
  return cores;
}

// the thread's affinity narrowed to `cores` while one check runs, then restored
size_t workers_on(const std::vector<int>& cores, const cpu_set_t& restore) {
  cpu_set_t narrowed;
  CPU_ZERO(&narrowed);
  for (int core : cores) CPU_SET(core, &narrowed);
  EXPECT_EQ(::sched_setaffinity(0, sizeof narrowed, &narrowed), 0);
  const size_t workers = spice::default_workers();
  EXPECT_EQ(::sched_setaffinity(0, sizeof restore, &restore), 0);
  return workers;
}

}  // namespace

// DEFAULT WORKERS
// The default --jobs is the count of cores the process may run on, as taskset sets it, not the
// machine's. The test needs two allowed cores and fails on fewer, because it cannot check then.
TEST(DefaultWorkers, CountTheCoresOfTheAffinity) {
  cpu_set_t original;
  CPU_ZERO(&original);
  ASSERT_EQ(::sched_getaffinity(0, sizeof original, &original), 0);
  const std::vector<int> cores = allowed_cores(original);
  ASSERT_GE(cores.size(), 2u) << "the test needs two allowed cores";

  EXPECT_EQ(spice::default_workers(), cores.size());
  EXPECT_EQ(workers_on({cores[0]}, original), 1u);
  EXPECT_EQ(workers_on({cores[0], cores[1]}, original), 2u);

  cpu_set_t after;
  ASSERT_EQ(::sched_getaffinity(0, sizeof after, &after), 0);
  EXPECT_TRUE(CPU_EQUAL(&after, &original));
}
