#include "liberty/merge.h"

#include <regex>
#include <stdexcept>

#include "liberty/liberty.h"
#include "liberty/writer.h"

namespace fawave::liberty {

namespace {

struct SplitHeader {
  std::string rest;                                        // header without table templates
  size_t position = std::string::npos;                     // where the first template stood
  std::vector<std::pair<std::string, std::string>> templates;  // name, text
};

// Cells on refined grids add their own lu_table_template groups, so headers may differ
// in those alone; everything else must agree exactly.
SplitHeader split(const std::string& header) {
  static const std::regex group(R"re([ \t]*lu_table_template\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{[^}]*\}[ \t]*\n?)re");
  SplitHeader out;
  size_t position = 0;
  for (auto it = std::sregex_iterator(header.begin(), header.end(), group); it != std::sregex_iterator(); ++it) {
    const auto& match = *it;
    out.rest += header.substr(position, match.position() - position);
    if (out.position == std::string::npos) out.position = out.rest.size();
    out.templates.emplace_back(match[1].str(), match.str());
    position = match.position() + match.length();
  }
  out.rest += header.substr(position);
  return out;
}

}  // namespace

std::string merge_files(const std::vector<std::string>& paths) {
  if (paths.empty()) throw std::runtime_error("merge: no Liberty files given");
  SplitHeader first;
  std::vector<std::pair<std::string, std::string>> templates;
  std::vector<std::string> cells;
  for (const auto& path : paths) {
    std::string text = read_text(path);
    parse_text(text, path);
    std::string own_header = header_text(text, path);
    auto parts = split(own_header);
    if (cells.empty()) first = parts;
    else if (parts.rest != first.rest) throw std::runtime_error(path + ": header differs from " + paths.front() + "'s");
    for (const auto& [name, group] : parts.templates) {
      bool known = false;
      for (const auto& [seen, seen_group] : templates) {
        if (seen != name) continue;
        if (seen_group != group) throw std::runtime_error(path + ": lu_table_template " + name + " differs from an earlier file's");
        known = true;
      }
      if (!known) templates.emplace_back(name, group);
    }
    size_t end = text.rfind('}');
    if (end == std::string::npos || end < own_header.size()) throw std::runtime_error(path + ": library is not closed");
    cells.push_back(text.substr(own_header.size(), end - own_header.size()));
  }
  std::string joined;
  for (const auto& [name, group] : templates) joined += group;
  size_t at = first.position == std::string::npos ? first.rest.size() : first.position;
  return library_text(first.rest.substr(0, at) + joined + first.rest.substr(at), cells);
}

}  // namespace fawave::liberty
