#include "spice/cache.h"

#include "spice/process.h"

#include <openssl/evp.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <tuple>

namespace fawave::spice {

namespace fs = std::filesystem;

namespace {

std::string sha256(const std::string& text) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (!EVP_Digest(text.data(), text.size(), digest, &length, EVP_sha256(), nullptr))
    throw SessionError("cache: SHA-256 failed");
  static const char* hex = "0123456789abcdef";
  std::string out;
  for (unsigned int i = 0; i < length; ++i) {
    out += hex[digest[i] >> 4];
    out += hex[digest[i] & 15];
  }
  return out;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// MODEL WALK
// A SPICE line as words; a word in double or single quotes may hold spaces.
std::vector<std::string> words(const std::string& line, const std::string& where) {
  std::vector<std::string> out;
  size_t at = 0;
  while (at < line.size()) {
    if (std::isspace(static_cast<unsigned char>(line[at]))) {
      ++at;
      continue;
    }
    if (line[at] == '"' || line[at] == '\'') {
      size_t close = line.find(line[at], at + 1);
      if (close == std::string::npos) throw SessionError(where + ": unclosed quote: " + line);
      out.push_back(line.substr(at + 1, close - at - 1));
      at = close + 1;
      continue;
    }
    size_t end = at;
    while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
    out.push_back(line.substr(at, end - at));
    at = end;
  }
  return out;
}

struct Load {
  fs::path path;
  std::string section;     // empty: the whole file (.include)
  std::string where;       // FILE:LINE of the load line
};

// Calls `visit` for every load line that ngspice would act on: outside .control blocks and
// .lib definitions, or inside the definition of `section` only where one is named. A deck's
// first line is its title and is passed over. `folder` empty means every path must be absolute.
void scan(const std::string& text, const std::string& name, const fs::path& folder, const std::string& section,
          bool title, const std::function<void(const Load&)>& visit) {
  std::istringstream in(text);
  std::string line;
  int number = 0;
  bool control = false, defining = false, inside = false, found = false;
  while (std::getline(in, line)) {
    ++number;
    if (title && number == 1) continue;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] != '.') continue;
    std::string command = lower(line.substr(start, line.find_first_of(" \t", start) - start));
    if (command == ".control") control = true;
    if (command == ".endc") control = false;
    if (control) continue;
    if (command != ".lib" && command != ".endl" && command != ".inc" && command != ".include") continue;

    // only load lines are split, because a .param expression may run on over '+' lines
    std::string where = name + ":" + std::to_string(number);
    auto tokens = words(line, where);

    bool active = section.empty() ? !defining : inside;
    if (command == ".lib") {
      if (tokens.size() == 2) {
        if (defining || inside) throw SessionError(where + ": .lib definition inside another: " + line);
        if (!section.empty() && lower(tokens[1]) == lower(section)) {
          inside = found = true;
        } else {
          defining = true;
        }
        continue;
      }
      if (tokens.size() != 3) throw SessionError(where + ": .lib line does not parse: " + line);
    } else if (command == ".endl") {
      if (inside) return;
      if (!defining) throw SessionError(where + ": .endl outside a .lib definition");
      defining = false;
      continue;
    } else if (tokens.size() != 2) {
      throw SessionError(where + ": .include line does not parse: " + line);
    }
    if (!active) continue;

    fs::path path(tokens[1]);
    if (path.is_relative()) {
      if (folder.empty()) throw SessionError(where + ": model path " + tokens[1] + " is relative; the cache key needs it absolute");
      path = folder / path;
    }
    visit({path.lexically_normal(), command == ".lib" ? tokens[2] : "", where});
  }
  if (defining || inside) throw SessionError(name + ": .lib definition without .endl");
  if (!section.empty() && !found) throw SessionError(name + ": no .lib section " + section);
}

class Walk {
 public:
  void follow(const Load& load) {
    std::string path = load.path.string();
    if (!visited_.insert({path, lower(load.section)}).second) return;
    const std::string& text = read(load);
    scan(text, path, load.path.parent_path(), load.section, false, [this](const Load& next) { follow(next); });
  }

  std::vector<ModelFile> files() const {
    std::vector<ModelFile> out;
    for (const auto& [path, file] : files_) out.push_back(file);
    return out;
  }

 private:
  const std::string& read(const Load& load) {
    std::string path = load.path.string();
    auto known = texts_.find(path);
    if (known != texts_.end()) return known->second;
    std::error_code error;
    std::ifstream in(path, std::ios::binary);
    if (!fs::is_regular_file(load.path, error) || !in)
      throw SessionError("model file " + path + " cannot be read (loaded at " + load.where + ")");
    std::ostringstream content;
    content << in.rdbuf();
    std::string text = content.str();
    files_[path] = {path, text.size(), sha256(text)};
    return texts_[path] = text;
  }

  std::set<std::pair<std::string, std::string>> visited_;
  std::map<std::string, std::string> texts_;
  std::map<std::string, ModelFile> files_;
};

std::vector<Load> deck_loads(const std::string& deck_text, const std::string& netlist_path) {
  std::vector<Load> loads;
  fs::path netlist = fs::path(netlist_path).lexically_normal();
  scan(deck_text, "deck", {}, "", true, [&](const Load& load) {
    if (load.section.empty() && load.path == netlist) return;
    loads.push_back(load);
  });
  return loads;
}

std::vector<ModelFile> walk(const std::vector<Load>& loads) {
  Walk walk;
  for (const auto& load : loads) walk.follow(load);
  return walk.files();
}

// ENTRIES
const char* const fresh_hint = "; run again with --fresh to replace it";

std::string entry_path(const Cache& cache, const std::string& key) {
  return (fs::path(cache.folder) / (key + ".log")).string();
}

// the hash covers the key as well, so an entry moved under another key fails too
std::string entry_hash(const std::string& key, const std::string& log) { return sha256(key + "\n" + log); }

}  // namespace

// KEY PARTS
std::vector<ModelFile> model_files(const std::string& deck_text, const std::string& netlist_path) {
  return walk(deck_loads(deck_text, netlist_path));
}

std::string fingerprint(const std::vector<ModelFile>& files) {
  std::string out;
  for (const auto& file : files) out += file.path + " " + std::to_string(file.size) + " " + file.sha256 + "\n";
  return out;
}

std::string ngspice_version(const std::string& program) {
  std::string output;
  int status = -1;
  try {
    status = run_program({program, "-v"}, "", "", {}, &output);
  } catch (const std::runtime_error& error) {
    throw SessionError(program + " -v printed no ngspice version line (" + error.what() + ")");
  }
  int exit_status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

  static const std::regex version(R"(\bngspice-[0-9])");
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    if (!std::regex_search(line, version)) continue;
    if (exit_status != 0) throw SessionError(program + " -v exited with status " + std::to_string(exit_status));
    size_t first = line.find_first_not_of(" \t\r"), last = line.find_last_not_of(" \t\r");
    return line.substr(first, last - first + 1);
  }
  throw SessionError(program + " -v printed no ngspice version line (exit status " + std::to_string(exit_status) + ")");
}

std::string cache_key(const KeyParts& parts) {
  std::string text;
  for (const auto& [name, part] : {std::pair<const char*, const std::string*>{"deck", &parts.deck},
                                   {"netlist", &parts.netlist},
                                   {"models", &parts.models},
                                   {"init", &parts.init},
                                   {"version", &parts.version}})
    text += std::string(name) + " " + std::to_string(part->size()) + "\n" + *part + "\n";
  return sha256(text);
}

namespace {

// The model fingerprint of a set of loads and the version line of the program in use, each
// computed once per process. Held over the walk and the ngspice run so that the first thread
// computes and the rest wait.
std::pair<std::string, std::string> shared_parts(const std::vector<Load>& loads) {
  static std::mutex lock;
  static std::map<std::string, std::string> fingerprints;   // by the model loads
  static std::map<std::string, std::string> versions;       // by program

  std::string load_key;
  for (const auto& load : loads) load_key += load.path.string() + "\n" + lower(load.section) + "\n";
  std::string program = ngspice_program();

  std::lock_guard<std::mutex> guard(lock);
  auto models = fingerprints.find(load_key);
  if (models == fingerprints.end()) models = fingerprints.emplace(load_key, fingerprint(walk(loads))).first;
  auto version = versions.find(program);
  if (version == versions.end()) version = versions.emplace(program, ngspice_version(program)).first;
  return {models->second, version->second};
}

}  // namespace

KeyParts key_parts(const std::string& deck_text, const std::string& netlist_path, const std::string& init) {
  KeyParts parts;
  parts.deck = deck_text;
  for (size_t at = parts.deck.find(netlist_path); at != std::string::npos; at = parts.deck.find(netlist_path, at))
    parts.deck.replace(at, netlist_path.size(), "NETLIST");
  parts.netlist = read_file(netlist_path);
  parts.init = init;
  std::tie(parts.models, parts.version) = shared_parts(deck_loads(deck_text, netlist_path));
  return parts;
}

std::string cache_key(const std::string& deck_text, const std::string& netlist_path, const std::string& init) {
  return cache_key(key_parts(deck_text, netlist_path, init));
}

// RUN SET-UP
std::string RunSetup::fingerprint() const {
  std::string text;
  for (const auto& [name, part] : {std::pair<const char*, const std::string*>{"init", &init},
                                   {"models", &models},
                                   {"version", &version}})
    text += std::string(name) + " " + std::to_string(part->size()) + "\n" + *part + "\n";
  return sha256(text);
}

RunSetup run_setup(const std::string& models_path, const std::string& section, const std::string& init) {
  fs::path path = fs::absolute(models_path).lexically_normal();
  RunSetup setup;
  setup.init = init;
  std::tie(setup.models, setup.version) = shared_parts({{path, section, "run set-up"}});
  return setup;
}

// ENTRIES
bool read_cached(const Cache& cache, const std::string& key, const std::vector<std::string>& expected,
                 SessionResult& out) {
  if (cache.folder.empty() || !cache.read) return false;
  std::string entry = entry_path(cache, key);
  if (!fs::exists(entry)) return false;

  std::string text;
  try {
    text = read_file(entry);
  } catch (const SessionError& error) {
    throw SessionError(error.what() + std::string(fresh_hint));
  }
  static const std::regex hash_line("sha256 ([0-9a-f]{64})");
  size_t end = text.find('\n');
  std::smatch match;
  std::string first = text.substr(0, end);
  if (end == std::string::npos || !std::regex_match(first, match, hash_line))
    throw SessionError(entry + ": cache entry has no hash line" + fresh_hint);
  std::string log = text.substr(end + 1);
  if (entry_hash(key, log) != match[1].str())
    throw SessionError(entry + ": cache entry does not match its hash (edited or truncated)" + fresh_hint);

  SessionResult result{"", entry, {}};
  try {
    // the hash line is passed as an empty line, so the log's line numbers are the entry's
    result.values = read_log("\n" + log, entry);
  } catch (const SessionError& error) {
    throw SessionError(error.what() + std::string(fresh_hint));
  }
  for (const auto& name : expected)
    if (!result.values.count(name)) throw SessionError(entry + ": cached log has no value for " + name + fresh_hint);
  out = result;
  return true;
}

void store(const Cache& cache, const std::string& key, const SessionResult& result) {
  if (cache.folder.empty()) return;
  static std::atomic<unsigned long> count{0};
  std::string log = read_file(result.log);
  std::string entry = entry_path(cache, key);

  // A temporary of this process and call is renamed into place, so a reader never sees a part
  // entry, and two writers of one key never share a temporary.
  fs::create_directories(cache.folder);
  auto files = hold_files();
  std::string temporary = entry + "." + std::to_string(::getpid()) + "." + std::to_string(count++) + ".part";
  {
    std::ofstream out(temporary, std::ios::binary);
    out << "sha256 " << entry_hash(key, log) << "\n" << log;
    if (!out) {
      std::error_code ignored;
      fs::remove(temporary, ignored);
      throw SessionError(entry + ": cache entry cannot be written");
    }
  }
  fs::rename(temporary, entry);
  note_cached_session();
}

SessionResult run_cached(const Cache& cache, const std::string& deck_path, const std::string& key,
                         const std::vector<std::string>& expected, bool* hit) {
  if (hit) *hit = false;
  SessionResult result;
  if (read_cached(cache, key, expected, result)) {
    result.deck = deck_path;
    if (hit) *hit = true;
    return result;
  }
  result = run_session(deck_path, expected);
  store(cache, key, result);
  return result;
}

}  // namespace fawave::spice
