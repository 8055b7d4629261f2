#include "report/left_out.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace fawave::report {

namespace {

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path + ": cannot be read");
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

}  // namespace

std::string LeftOut::key() const { return "fawave:left_out:" + cell + ":" + corner; }

std::string LeftOut::error() const {
  char text[64];
  std::snprintf(text, sizeof text, "%.2f of the bound", ratio);
  return text;
}

std::vector<LeftOut> read_left_out(const std::string& report_path) {
  nlohmann::json report;
  try {
    report = nlohmann::json::parse(read_text(report_path));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error(report_path + ": not a char report: " + error.what());
  }
  if (!report.is_array() || report.empty())
    throw std::runtime_error(report_path + ": not a char report: expected a list of cells");

  std::vector<LeftOut> out;
  for (size_t i = 0; i < report.size(); ++i) {
    const auto& entry = report[i];
    const auto field = [&](const char* name) -> const nlohmann::json& {
      if (!entry.is_object() || !entry.contains(name))
        throw std::runtime_error(report_path + ": entry " + std::to_string(i + 1) + " has no " + name);
      return entry[name];
    };
    try {
      if (field("written").get<bool>()) continue;
      LeftOut cell{field("library").get<std::string>(), field("cell").get<std::string>(),
                   field("corner").get<std::string>(), field("unseen_ratio").get<double>(),
                   field("reason").get<std::string>()};
      if (!std::isfinite(cell.ratio) || cell.ratio < 0)
        throw std::runtime_error(report_path + ": entry " + std::to_string(i + 1) + " has no usable unseen_ratio");
      out.push_back(cell);
    } catch (const nlohmann::json::exception& error) {
      throw std::runtime_error(report_path + ": entry " + std::to_string(i + 1) + ": " + error.what());
    }
  }
  return out;
}

std::vector<LeftOut> unlisted(const std::vector<LeftOut>& cells, const std::string& pending_path) {
  std::istringstream in(read_text(pending_path));
  std::vector<std::pair<std::string, std::string>> rows;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key[0] == '#') continue;
    rows.emplace_back(key, line.substr(line.find(key) + key.size()));
  }

  std::vector<LeftOut> out;
  for (const LeftOut& cell : cells) {
    bool listed = false;
    for (const auto& [key, reason] : rows) listed = listed || (key == cell.key() && reason.find(cell.error()) != std::string::npos);
    if (!listed) out.push_back(cell);
  }
  return out;
}

}  // namespace fawave::report
