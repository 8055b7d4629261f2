#include "liberty/liberty.h"

#include <zlib.h>

#include <array>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <optional>
#include <set>
#include <string_view>

namespace fawave::liberty {

namespace {

// TOKENS
enum class Kind { Word, String, Open, Close, BraceOpen, BraceClose, Colon, Semicolon, Comma, End };

struct Token {
  Kind kind = Kind::End;
  std::string text;
  int line = 0;
};

std::string describe(const Token& token) {
  if (token.kind == Kind::End) return "end of file";
  if (token.kind == Kind::String) return "string \"" + token.text + "\"";
  return "'" + token.text + "'";
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v'; }

bool ends_word(char c) {
  return is_space(c) || std::string_view("(){}:;,\"\\").find(c) != std::string_view::npos;
}

std::array<bool, 256> stops(std::string_view characters) {
  std::array<bool, 256> table{};
  for (char c : characters) table[static_cast<unsigned char>(c)] = true;
  return table;
}

// LEXER
class Lexer {
 public:
  Lexer(std::string_view text, std::shared_ptr<const std::string> source)
      : text_(text), source_(std::move(source)) {}

  const std::shared_ptr<const std::string>& source() const { return source_; }

  [[noreturn]] void fail(int line, const std::string& what) const {
    throw ParseError(*source_ + ":" + std::to_string(line) + ": " + what);
  }

  const Token& peek() {
    if (!peeked_) peeked_ = scan();
    return *peeked_;
  }

  Token next() {
    Token token = peek();
    peeked_.reset();
    return token;
  }

  // Raw brace matching from just after '{' to just after its '}'; no token may be peeked
  void skip_group(int open_line, const std::string& what) {
    static const auto group_stops = stops("\n\"/{}");
    static const auto string_stops = stops("\n\"\\");
    int depth = 1;
    const size_t size = text_.size();
    while (pos_ < size) {
      while (pos_ < size && !group_stops[static_cast<unsigned char>(text_[pos_])]) ++pos_;
      if (pos_ >= size) break;
      const char c = text_[pos_++];
      if (c == '\n') {
        ++line_;
      } else if (c == '"') {
        const int start = line_;
        for (;;) {
          while (pos_ < size && !string_stops[static_cast<unsigned char>(text_[pos_])]) ++pos_;
          if (pos_ >= size) fail(start, "unterminated string: expected '\"'");
          const char d = text_[pos_++];
          if (d == '"') break;
          if (d == '\\' && pos_ < size && text_[pos_] != '\n') ++pos_;
          if (d == '\n') ++line_;
        }
      } else if (c == '/' && pos_ < size && text_[pos_] == '*') {
        skip_block_comment();
      } else if (c == '/' && pos_ < size && text_[pos_] == '/') {
        while (pos_ < size && text_[pos_] != '\n') ++pos_;
      } else if (c == '{') {
        ++depth;
      } else if (c == '}' && --depth == 0) {
        return;
      }
    }
    fail(line_, "expected '}' closing " + what + " opened at line " + std::to_string(open_line));
  }

 private:
  void skip_block_comment() {
    const int start = line_;
    const size_t end = text_.find("*/", pos_ + 1);
    if (end == std::string_view::npos) fail(start, "unterminated comment: expected '*/'");
    for (size_t i = pos_; i < end; ++i) line_ += text_[i] == '\n';
    pos_ = end + 2;
  }

  void skip_blank() {
    const size_t size = text_.size();
    while (pos_ < size) {
      const char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (is_space(c)) {
        ++pos_;
      } else if (c == '\\') {
        size_t i = pos_ + 1;
        while (i < size && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r')) ++i;
        if (i < size && text_[i] != '\n') fail(line_, "stray '\\': expected a line continuation");
        pos_ = i;
      } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '*') {
        ++pos_;
        skip_block_comment();
      } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '/') {
        while (pos_ < size && text_[pos_] != '\n') ++pos_;
      } else {
        return;
      }
    }
  }

  Token scan() {
    skip_blank();
    Token token;
    token.line = line_;
    if (pos_ >= text_.size()) return token;

    const char c = text_[pos_];
    static constexpr std::string_view punctuation = "(){}:;,";
    static constexpr Kind kinds[] = {Kind::Open,  Kind::Close,     Kind::BraceOpen, Kind::BraceClose,
                                     Kind::Colon, Kind::Semicolon, Kind::Comma};
    if (const size_t at = punctuation.find(c); at != std::string_view::npos) {
      token.kind = kinds[at];
      token.text = std::string(1, c);
      ++pos_;
      return token;
    }

    if (c == '"') {
      token.kind = Kind::String;
      ++pos_;
      while (pos_ < text_.size() && text_[pos_] != '"') {
        const char d = text_[pos_++];
        if (d == '\n') ++line_;
        if (d != '\\' || pos_ >= text_.size()) {
          token.text += d;
          continue;
        }
        // Backslash newline continues the string; any other escape is kept as written
        size_t i = pos_;
        while (i < text_.size() && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r')) ++i;
        if (i < text_.size() && text_[i] == '\n') {
          ++line_;
          pos_ = i + 1;
        } else {
          token.text += d;
          token.text += text_[pos_++];
        }
      }
      if (pos_ >= text_.size()) fail(token.line, "unterminated string: expected '\"'");
      ++pos_;
      return token;
    }

    token.kind = Kind::Word;
    const size_t start = pos_;
    while (pos_ < text_.size() && !ends_word(text_[pos_]) &&
           !(text_[pos_] == '/' && pos_ + 1 < text_.size() && (text_[pos_ + 1] == '*' || text_[pos_ + 1] == '/')))
      ++pos_;
    if (pos_ == start) fail(line_, std::string("unexpected character '") + c + "'");
    token.text = std::string(text_.substr(start, pos_ - start));
    return token;
  }

  std::string_view text_;
  size_t pos_ = 0;
  int line_ = 1;
  std::optional<Token> peeked_;
  std::shared_ptr<const std::string> source_;
};

// PARSER
struct CellFilter {
  std::set<std::string> wanted;
  size_t remaining = 0;
  bool stop_when_found = true;
  std::vector<std::string>* seen = nullptr;
};

class Parser {
 public:
  Parser(std::string_view text, const std::string& source, CellFilter* filter)
      : lexer_(text, std::make_shared<const std::string>(source)), filter_(filter) {}

  Group parse() {
    Token type = take();
    if (type.kind != Kind::Word) lexer_.fail(type.line, "expected a library group, found " + describe(type));
    Group library = open_group(type, expect_arguments(type));
    parse_body(library, true);
    if (!stopped_) {
      Token rest = take();
      if (rest.kind != Kind::End)
        lexer_.fail(rest.line, "expected end of file after the library group, found " + describe(rest));
    }
    return library;
  }

 private:
  Token take() {
    Token token = lexer_.next();
    last_line_ = token.line;
    return token;
  }

  Group open_group(const Token& type, std::vector<std::string> names) {
    Token brace = take();
    if (brace.kind != Kind::BraceOpen)
      lexer_.fail(brace.line, "expected '{' after '" + type.text + " (...)', found " + describe(brace));
    Group group;
    group.type = type.text;
    group.names = std::move(names);
    group.line = type.line;
    group.source = lexer_.source();
    return group;
  }

  std::vector<std::string> expect_arguments(const Token& name) {
    Token open = take();
    if (open.kind != Kind::Open) lexer_.fail(open.line, "expected '(' after '" + name.text + "', found " + describe(open));
    return arguments(name);
  }

  // After '(' up to and including ')'
  std::vector<std::string> arguments(const Token& name, std::vector<int>* lines = nullptr) {
    std::vector<std::string> values;
    if (lexer_.peek().kind == Kind::Close) {
      take();
      return values;
    }
    for (;;) {
      if (lines) lines->push_back(lexer_.peek().line);
      values.push_back(value_words(name, "in the arguments of"));
      Token separator = take();
      if (separator.kind == Kind::Close) return values;
      if (separator.kind != Kind::Comma)
        lexer_.fail(separator.line,
                    "expected ',' or ')' in the arguments of '" + name.text + "', found " + describe(separator));
    }
  }

  // One value: a string, or unquoted words on one line joined by spaces (A & B)
  std::string value_words(const Token& name, const char* where) {
    Token first = take();
    if (first.kind != Kind::Word && first.kind != Kind::String)
      lexer_.fail(first.line, std::string("expected a value ") + where + " '" + name.text + "', found " + describe(first));
    std::string value = first.text;
    while (lexer_.peek().kind == Kind::Word && lexer_.peek().line == first.line) value += " " + take().text;
    return value;
  }

  // The semicolon may be left out at the end of a line, as OpenSTA allows
  void end_statement(const Token& name) {
    const Token& after = lexer_.peek();
    if (after.kind == Kind::Semicolon) {
      take();
      return;
    }
    if (after.kind == Kind::BraceClose || after.kind == Kind::End || after.line > last_line_) return;
    lexer_.fail(after.line, "expected ';' after '" + name.text + "', found " + describe(after));
  }

  void parse_body(Group& group, bool library_level) {
    for (;;) {
      Token name = take();
      if (name.kind == Kind::BraceClose) return;
      if (name.kind == Kind::End)
        lexer_.fail(name.line, "expected '}' closing " + group.type + " (" + group.name() + ") opened at line " +
                                   std::to_string(group.line));
      if (name.kind != Kind::Word)
        lexer_.fail(name.line, "expected an attribute or group name in " + group.type + " (" + group.name() +
                                   "), found " + describe(name));

      Token next = take();
      if (next.kind == Kind::Colon) {
        Attribute attribute{name.text, {value_words(name, "after")}, false, name.line, {name.line}};
        end_statement(name);
        group.attributes.push_back(std::move(attribute));
        continue;
      }
      if (next.kind != Kind::Open)
        lexer_.fail(next.line, "expected ':' or '(' after '" + name.text + "', found " + describe(next));

      std::vector<int> lines;
      std::vector<std::string> values = arguments(name, &lines);
      if (lexer_.peek().kind != Kind::BraceOpen) {
        end_statement(name);
        group.attributes.push_back(Attribute{name.text, std::move(values), true, name.line, std::move(lines)});
        continue;
      }

      if (library_level && filter_ && name.text == "cell") {
        const std::string cell = values.empty() ? std::string() : values.front();
        if (filter_->seen) filter_->seen->push_back(cell);
        if (!filter_->wanted.count(cell)) {
          if (filter_->stop_when_found && filter_->remaining == 0) {
            stopped_ = true;
            return;
          }
          take();
          lexer_.skip_group(name.line, "cell (" + cell + ")");
          continue;
        }
        --filter_->remaining;
      }
      Group child = open_group(name, std::move(values));
      parse_body(child, false);
      group.groups.push_back(std::move(child));
    }
  }

  Lexer lexer_;
  CellFilter* filter_;
  bool stopped_ = false;
  int last_line_ = 1;
};

bool to_number(std::string_view text, double& value) {
  while (!text.empty() && is_space(text.front())) text.remove_prefix(1);
  while (!text.empty() && is_space(text.back())) text.remove_suffix(1);
  if (!text.empty() && text.front() == '+') text.remove_prefix(1);
  if (text.empty()) return false;
  const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
  return error == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

}  // namespace

// GROUP ACCESS
namespace {

std::string where(const Group& group, int line) {
  return (group.source ? *group.source : std::string("<text>")) + ":" + std::to_string(line) + ": ";
}

std::string label(const Group& group) { return group.type + " (" + group.name() + ")"; }

}  // namespace

const Attribute* Group::find(const std::string& attribute) const {
  for (const Attribute& candidate : attributes)
    if (candidate.name == attribute) return &candidate;
  return nullptr;
}

std::string Group::value(const std::string& attribute) const {
  const Attribute* found = find(attribute);
  if (!found) throw ParseError(where(*this, line) + label(*this) + " has no attribute '" + attribute + "'");
  if (found->values.empty())
    throw ParseError(where(*this, found->line) + "attribute '" + attribute + "' of " + label(*this) + " has no value");
  return found->values.front();
}

std::string Group::value_or(const std::string& attribute, const std::string& fallback) const {
  const Attribute* found = find(attribute);
  return found && !found->values.empty() ? found->values.front() : fallback;
}

double Group::number(const std::string& attribute) const {
  const std::string text = value(attribute);
  double result = 0;
  if (!to_number(text, result))
    throw ParseError(where(*this, find(attribute)->line) + "attribute '" + attribute + "' of " + label(*this) +
                     " is not a number: '" + text + "'");
  return result;
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> found;
  for (const Group& group : groups)
    if (group.type == type) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
  for (const Group& group : groups)
    if (group.type == type && group.name() == name) return &group;
  return nullptr;
}

// FILES
std::string read_text(const std::string& path) {
  namespace fs = std::filesystem;
  std::error_code error;
  if (!fs::exists(path, error)) throw ParseError(path + ": cannot open (no such file)");
  if (fs::is_directory(path, error)) throw ParseError(path + ": cannot open (is a directory)");

  std::string text;
  if (path.size() > 3 && path.compare(path.size() - 3, 3, ".gz") == 0) {
    gzFile file = gzopen(path.c_str(), "rb");
    if (!file) throw ParseError(path + ": cannot open (" + std::strerror(errno) + ")");
    gzbuffer(file, 1 << 18);
    std::string chunk(1 << 20, '\0');
    int count = 0;
    while ((count = gzread(file, chunk.data(), static_cast<unsigned>(chunk.size()))) > 0) text.append(chunk.data(), count);
    int status = Z_OK;
    const std::string message = count < 0 ? gzerror(file, &status) : "";
    gzclose(file);
    if (count < 0) throw ParseError(path + ": cannot decompress (" + message + ")");
    return text;
  }

  std::ifstream in(path, std::ios::binary);
  if (!in) throw ParseError(path + ": cannot open (" + std::strerror(errno) + ")");
  text.resize(fs::file_size(path, error));
  in.read(text.data(), static_cast<std::streamsize>(text.size()));
  if (error || in.gcount() != static_cast<std::streamsize>(text.size())) throw ParseError(path + ": read error");
  return text;
}

Group parse_text(const std::string& text, const std::string& source) {
  return Parser(text, source, nullptr).parse();
}

Group parse_file(const std::string& path) { return parse_text(read_text(path), path); }

Group parse_file_cells(const std::string& path, const std::vector<std::string>& cells) {
  const std::string text = read_text(path);
  CellFilter filter;
  filter.wanted.insert(cells.begin(), cells.end());
  filter.remaining = filter.wanted.size();
  return Parser(text, path, &filter).parse();
}

std::vector<std::string> cell_names(const std::string& path) {
  const std::string text = read_text(path);
  std::vector<std::string> names;
  CellFilter filter;
  filter.stop_when_found = false;
  filter.seen = &names;
  Parser(text, path, &filter).parse();
  return names;
}

// NUMBER LISTS
std::vector<double> numbers(const std::string& list) {
  std::vector<double> result;
  std::string_view rest = list;
  if (rest.find_first_not_of(" \t\r\n") == std::string_view::npos) return result;
  for (;;) {
    const size_t comma = rest.find(',');
    const std::string_view item = rest.substr(0, comma);
    double value = 0;
    if (!to_number(item, value)) {
      std::string_view shown = item;
      while (!shown.empty() && is_space(shown.front())) shown.remove_prefix(1);
      while (!shown.empty() && is_space(shown.back())) shown.remove_suffix(1);
      throw ParseError("not a number: '" + std::string(shown) + "' in list \"" + list + "\"");
    }
    result.push_back(value);
    if (comma == std::string_view::npos) return result;
    rest.remove_prefix(comma + 1);
  }
}

std::vector<double> table_numbers(const Group& group, const Attribute& attribute) {
  std::vector<double> result;
  for (size_t row = 0; row < attribute.values.size(); ++row) {
    try {
      for (double value : numbers(attribute.values[row])) result.push_back(value);
    } catch (const ParseError& error) {
      const int line = row < attribute.lines.size() ? attribute.lines[row] : attribute.line;
      throw ParseError(where(group, line) + "attribute '" + attribute.name + "' of " + label(group) + ": " + error.what());
    }
  }
  return result;
}

// ECSM WAVEFORMS
namespace {

std::vector<double> number_list(const Group& group, const std::string& name) {
  const Attribute* attribute = group.find(name);
  if (!attribute) throw ParseError(where(group, group.line) + label(group) + " has no attribute '" + name + "'");
  return table_numbers(group, *attribute);
}

std::string list_text(const std::vector<double>& values) {
  std::string text;
  for (double value : values) {
    char number[32];
    std::snprintf(number, sizeof number, "%g", value);
    text += (text.empty() ? "" : ", ") + std::string(number);
  }
  return text;
}

}  // namespace

EcsmTable read_ecsm(const Group& table) {
  EcsmTable ecsm;
  ecsm.origin = where(table, table.line) + label(table);
  ecsm.index_1 = number_list(table, "index_1");
  ecsm.index_2 = number_list(table, "index_2");
  const size_t points = ecsm.index_1.size() * ecsm.index_2.size();
  if (points == 0) throw ParseError(ecsm.origin + " has an empty index_1 or index_2");
  const std::string grid = std::to_string(ecsm.index_1.size()) + " x " + std::to_string(ecsm.index_2.size()) + " index";
  ecsm.times.resize(points);

  std::vector<const Group*> placed(points, nullptr);
  const Group* first = nullptr;
  for (const Group* waveform : table.children("ecsm_waveform")) {
    const std::string name = waveform->name();
    const std::string at = where(*waveform, waveform->line) + label(*waveform) + " of " + label(table);
    size_t point = 0;
    const auto [end, error] = std::from_chars(name.data(), name.data() + name.size(), point);
    if (name.empty() || error != std::errc() || end != name.data() + name.size() || point >= points)
      throw ParseError(at + " is not a grid point of its " + grid);
    if (placed[point]) throw ParseError(at + " repeats the one at line " + std::to_string(placed[point]->line));

    std::vector<double> fractions = number_list(*waveform, "index_1");
    std::vector<double> times = number_list(*waveform, "values");
    if (!first) {
      if (fractions.empty()) throw ParseError(at + " has no fractions in its index_1");
      for (size_t k = 1; k < fractions.size(); ++k)
        if (!(fractions[k] > fractions[k - 1]))
          throw ParseError(at + " has fractions not strictly increasing: " + list_text(fractions));
      ecsm.fractions = std::move(fractions);
      first = waveform;
    } else if (fractions != ecsm.fractions) {
      throw ParseError(at + " has index_1 " + list_text(fractions) + ", which differs from that of " + label(*first) +
                       " at line " + std::to_string(first->line));
    }
    if (times.size() != ecsm.fractions.size())
      throw ParseError(at + " has " + std::to_string(times.size()) + " values for " +
                       std::to_string(ecsm.fractions.size()) + " fractions");
    ecsm.times[point] = std::move(times);
    placed[point] = waveform;
  }

  for (size_t point = 0; point < points; ++point)
    if (!placed[point])
      throw ParseError(ecsm.origin + " has no ecsm_waveform for grid point " + std::to_string(point) + " of its " + grid);
  return ecsm;
}

table::Table EcsmTable::crossing(double fraction) const {
  // Fractions are read back from text, so a match allows for rounding in the last written digit
  size_t column = 0;
  while (column < fractions.size() && std::fabs(fractions[column] - fraction) > 1e-9) ++column;
  if (column == fractions.size()) {
    char asked[32];
    std::snprintf(asked, sizeof asked, "%g", fraction);
    throw ParseError(origin + " has no ecsm_waveform fraction " + asked + " (its fractions are " + list_text(fractions) +
                     ")");
  }

  return table::fraction_table(index_1, index_2, times, column, fractions.size());
}

}  // namespace fawave::liberty
