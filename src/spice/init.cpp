#include "spice/init.h"

#include <filesystem>
#include <fstream>
#include <sstream>

#include "spice/session.h"

namespace fawave::spice {

namespace fs = std::filesystem;

std::string kit_spinit(const std::string& kit_root) {
  return (fs::path(kit_root) / "libs.tech" / "combined" / "spinit").lexically_normal().string();
}

// ngspice built with OpenMP runs two threads unless its init file says otherwise
std::string init_text(const std::string& kit_root) {
  const std::string path = kit_spinit(kit_root);
  std::error_code error;
  std::ifstream in(path, std::ios::binary);
  if (!fs::is_regular_file(path, error) || !in)
    throw SessionError(path + " is missing or unreadable: the kit's start-up file for ngspice, which every run "
                       "folder takes as its .spiceinit");
  std::ostringstream text;
  text << in.rdbuf();
  std::string out = text.str();
  if (!out.empty() && out.back() != '\n') out += '\n';
  return out + "set num_threads=1\n";
}

void write_init(const std::string& folder, const std::string& text) {
  fs::create_directories(folder);
  write_file((fs::path(folder) / ".spiceinit").string(), text);
}

}  // namespace fawave::spice
