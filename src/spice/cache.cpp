#include "spice/cache.h"

#include <openssl/evp.h>

#include <filesystem>
#include <stdexcept>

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

}  // namespace

std::string cache_key(const std::string& deck_text, const std::string& netlist_path) {
  std::string deck = deck_text;
  for (size_t at = deck.find(netlist_path); at != std::string::npos; at = deck.find(netlist_path, at))
    deck.replace(at, netlist_path.size(), "NETLIST");
  return sha256(deck + "\n* NETLIST\n" + read_file(netlist_path));
}

bool read_cached(const Cache& cache, const std::string& key, const std::vector<std::string>& expected,
                 SessionResult& out) {
  if (cache.folder.empty() || !cache.read) return false;
  std::string entry = (fs::path(cache.folder) / (key + ".log")).string();
  if (!fs::exists(entry)) return false;
  SessionResult result{"", entry, read_log(read_file(entry), entry)};
  for (const auto& name : expected)
    if (!result.values.count(name)) throw SessionError(entry + ": cached log has no value for " + name);
  out = result;
  return true;
}

void store(const Cache& cache, const std::string& key, const SessionResult& result) {
  if (cache.folder.empty()) return;
  write_file((fs::path(cache.folder) / (key + ".log")).string(), read_file(result.log));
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
