#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "spice/session.h"

namespace fawave::spice {

// session logs kept by the full key of their deck; only successful sessions are kept
struct Cache {
  std::string folder;      // empty: no cache
  bool read = true;        // false: simulate again and replace the entries
};

// KEY PARTS
struct ModelFile {
  std::string path;        // absolute, as the including file names it
  std::uintmax_t size = 0;
  std::string sha256;
};

// Every file that the deck's .lib and .include lines load, followed through each file's own
// .include lines and .lib calls (paths relative to the including file, only the section named),
// sorted by path. The include of `netlist_path` is left out. A file that cannot be read, a .lib
// section its file lacks, a relative path in the deck or a load line that does not parse throws.
std::vector<ModelFile> model_files(const std::string& deck_text, const std::string& netlist_path);
std::string fingerprint(const std::vector<ModelFile>& files);  // "path size sha256" a line

// the line of `program -v` that holds ngspice's version; no such line throws
std::string ngspice_version(const std::string& program);

struct KeyParts {
  std::string deck;        // netlist path replaced by NETLIST
  std::string netlist;     // netlist text
  std::string models;      // fingerprint()
  std::string init;        // the .spiceinit the session runs with
  std::string version;     // ngspice_version()
};

// SHA-256 of the five parts
std::string cache_key(const KeyParts& parts);

// The parts of a deck's key. The model fingerprint and version line are computed once per
// process (per set of model loads, and per ngspice program) and shared by every thread.
KeyParts key_parts(const std::string& deck_text, const std::string& netlist_path, const std::string& init);

// cache_key(key_parts(...))
std::string cache_key(const std::string& deck_text, const std::string& netlist_path, const std::string& init);

// RUN SET-UP
// How ngspice is run at one model section, as the cache key holds it less the deck and netlist:
// the .spiceinit text, the fingerprint of every file that `.lib "models" section` loads, and
// ngspice's version line. Per-cell files and char's report carry it, and merge compares it.
struct RunSetup {
  std::string init, models, version;
  std::string fingerprint() const;         // SHA-256 of the three
};
RunSetup run_setup(const std::string& models_path, const std::string& section, const std::string& init);

// ENTRIES
// An entry is a line "sha256 HASH" and then the log, HASH being that of the log's bytes. An entry
// that does not match its hash, has no hash line, fails the log checks or lacks one of `expected`
// throws, naming the entry and --fresh. False where the cache is off, not read (fresh) or has no entry.
bool read_cached(const Cache& cache, const std::string& key, const std::vector<std::string>& expected,
                 SessionResult& out);

// keeps the log of a session that succeeded under `key`; nothing where the cache is off
void store(const Cache& cache, const std::string& key, const SessionResult& result);

// read_cached, else run_session and store
SessionResult run_cached(const Cache& cache, const std::string& deck_path, const std::string& key,
                         const std::vector<std::string>& expected, bool* hit = nullptr);

}  // namespace fawave::spice
