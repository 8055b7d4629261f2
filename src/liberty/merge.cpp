#include "liberty/merge.h"

#include <stdexcept>

#include "liberty/liberty.h"
#include "liberty/writer.h"

namespace fawave::liberty {

std::string merge_files(const std::vector<std::string>& paths) {
  if (paths.empty()) throw std::runtime_error("merge: no Liberty files given");
  std::string header;
  std::vector<std::string> cells;
  for (const auto& path : paths) {
    std::string text = read_text(path);
    parse_text(text, path);
    std::string own_header = header_text(text, path);
    if (header.empty()) header = own_header;
    else if (own_header != header) throw std::runtime_error(path + ": header differs from " + paths.front() + "'s");
    size_t end = text.rfind('}');
    if (end == std::string::npos || end < own_header.size()) throw std::runtime_error(path + ": library is not closed");
    cells.push_back(text.substr(own_header.size(), end - own_header.size()));
  }
  return library_text(header, cells);
}

}  // namespace fawave::liberty
