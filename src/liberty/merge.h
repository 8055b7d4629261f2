#pragma once

#include <string>
#include <vector>

namespace fawave::liberty {

// one library from per-cell files that share a header; cells keep the files' order
std::string merge_files(const std::vector<std::string>& paths);

}  // namespace fawave::liberty
