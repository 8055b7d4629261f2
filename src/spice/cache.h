#pragma once

#include <string>
#include <vector>

#include "spice/session.h"

namespace fawave::spice {

// session logs kept by the hash of their deck and netlist; only successful sessions are kept
struct Cache {
  std::string folder;      // empty: no cache
  bool read = true;        // false: simulate again and replace the entries
};

// SHA-256 of the deck with the netlist's path taken out and the netlist's text put in,
// so the same cell and deck hit in any copy of the project
std::string cache_key(const std::string& deck_text, const std::string& netlist_path);

// an entry that exists but does not read back, or lacks one of `expected`, fails, naming the entry;
// false where the cache is off, not read (fresh) or has no entry
bool read_cached(const Cache& cache, const std::string& key, const std::vector<std::string>& expected,
                 SessionResult& out);

// keeps the log of a session that succeeded under `key`; nothing where the cache is off
void store(const Cache& cache, const std::string& key, const SessionResult& result);

// read_cached, else run_session and store
SessionResult run_cached(const Cache& cache, const std::string& deck_path, const std::string& key,
                         const std::vector<std::string>& expected, bool* hit = nullptr);

}  // namespace fawave::spice
