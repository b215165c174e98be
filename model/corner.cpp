#include "corner.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

namespace yqs {

namespace {

struct Line {
  int number;
  std::vector<std::string> words;
};

std::vector<Line> split_lines(const std::string& text) {
  std::vector<Line> lines;
  std::istringstream in(text);
  std::string raw;
  int number = 0;
  while (std::getline(in, raw)) {
    ++number;
    auto hash = raw.find('#');
    if (hash != std::string::npos) raw.erase(hash);
    std::istringstream words(raw);
    Line line{number, {}};
    for (std::string w; words >> w;) line.words.push_back(w);
    if (!line.words.empty()) lines.push_back(line);
  }
  return lines;
}

class Reader {
 public:
  Reader(std::vector<Line> lines, std::string source) : lines_(std::move(lines)), source_(std::move(source)) {}

  [[noreturn]] void fail(int line, const std::string& what) const {
    std::ostringstream msg;
    msg << source_;
    if (line > 0) msg << ":" << line;
    msg << ": " << what;
    throw InputError(msg.str());
  }

  double number(const Line& line, size_t i) const {
    const std::string& word = line.words.at(i);
    errno = 0;
    char* end = nullptr;
    double v = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(v))
      fail(line.number, "'" + word + "' is not a number");
    return v;
  }

  int integer(const Line& line, size_t i) const {
    double v = number(line, i);
    if (v != std::floor(v)) fail(line.number, "'" + line.words[i] + "' is not a whole number");
    return static_cast<int>(v);
  }

  void expect_words(const Line& line, size_t count) const {
    if (line.words.size() != count)
      fail(line.number, line.words[0] + " takes " + std::to_string(count - 1) + " value(s), found " +
                            std::to_string(line.words.size() - 1));
  }

  // the next `rows` lines, each of exactly `columns` numbers
  template <typename Table>
  void table(size_t& at, int rows, int columns, const std::string& key, Table& out) const {
    for (int r = 0; r < rows; ++r) {
      ++at;
      if (at >= lines_.size()) fail(0, key + " table ends after " + std::to_string(r) + " of " + std::to_string(rows) + " rows");
      const Line& line = lines_[at];
      char* end = nullptr;
      std::strtod(line.words[0].c_str(), &end);
      if (*end != '\0')
        fail(line.number, key + " table ends after " + std::to_string(r) + " of " + std::to_string(rows) + " rows");
      if (static_cast<int>(line.words.size()) != columns)
        fail(line.number, key + " row " + std::to_string(r) + " has " + std::to_string(line.words.size()) +
                              " values, expected " + std::to_string(columns));
      for (int c = 0; c < columns; ++c) out[r][c] = number(line, c);
    }
  }

  Corner read() const {
    Corner corner;
    std::map<std::string, int> seen;
    const std::map<std::string, double*> scalars = {
        {"vdd", &corner.vdd},
        {"temp", &corner.temp},
        {"flip_main_ps", &corner.flip_main_ps},
        {"flip_zero_ps", &corner.flip_zero_ps},
        {"ck0_skew_ps", &corner.ck0_skew_ps},
        {"window_delay_ps", &corner.window_delay_ps},
        {"logic_delay_ps", &corner.logic_delay_ps},
        {"cal_load_ps", &corner.cal_load_ps},
        {"line_lowest_steps", &corner.line_lowest_steps},
        {"line_fine_step_ps", &corner.line_fine_step_ps},
    };

    for (size_t at = 0; at < lines_.size(); ++at) {
      const Line& line = lines_[at];
      const std::string& key = line.words[0];
      if (seen.count(key)) fail(line.number, key + " given twice, first on line " + std::to_string(seen[key]));
      seen[key] = line.number;

      if (key == "corner") {
        expect_words(line, 2);
        corner.name = line.words[1];
      } else if (key == "segment_ps" || key == "segment_fall_ps") {
        expect_words(line, 3);
        if (integer(line, 1) != kCoarseCodes || integer(line, 2) != kFineCodes)
          fail(line.number, key + " must be " + std::to_string(kCoarseCodes) + " " + std::to_string(kFineCodes));
        table(at, kCoarseCodes, kFineCodes, key, key == "segment_ps" ? corner.segment_ps : corner.segment_fall_ps);
      } else if (key == "offset_dac_ps") {
        expect_words(line, 2);
        if (integer(line, 1) != kOffsetCodes) fail(line.number, "offset_dac_ps must be 32");
        std::array<std::array<double, kOffsetCodes>, 1> row{};
        table(at, 1, kOffsetCodes, key, row);
        corner.offset_dac_ps = row[0];
      } else if (scalars.count(key)) {
        expect_words(line, 2);
        *scalars.at(key) = number(line, 1);
      } else {
        fail(line.number, "unknown key '" + key + "'");
      }
    }

    for (const char* key : {"corner", "vdd", "temp", "segment_ps", "segment_fall_ps", "offset_dac_ps", "flip_main_ps",
                            "flip_zero_ps", "ck0_skew_ps", "window_delay_ps", "logic_delay_ps", "cal_load_ps"})
      if (!seen.count(key)) fail(0, std::string("missing key ") + key);

    // sanity of the values
    for (int c = 0; c < kCoarseCodes; ++c)
      for (int f = 0; f < kFineCodes; ++f) {
        std::string code = " at coarse " + std::to_string(c) + " fine " + std::to_string(f) + " is not positive";
        if (!(corner.segment_ps[c][f] > 0.0)) fail(seen["segment_ps"], "segment delay" + code);
        if (!(corner.segment_fall_ps[c][f] > 0.0)) fail(seen["segment_fall_ps"], "falling segment delay" + code);
      }
    if (corner.offset_dac_ps[0] != 0.0) fail(seen["offset_dac_ps"], "offset DAC code 0 must add 0 ps");
    for (const char* key : {"line_lowest_steps", "line_fine_step_ps"})
      if (seen.count(key) && !(*scalars.at(key) > 0.0)) fail(seen[key], std::string(key) + " is not positive");
    for (int code = 1; code < kOffsetCodes; ++code)
      if (corner.offset_dac_ps[code] < 0.0) fail(seen["offset_dac_ps"], "offset DAC delay below 0 at code " + std::to_string(code));
    if (!(corner.window_delay_ps >= 0.0)) fail(seen["window_delay_ps"], "window_delay_ps is negative");
    if (!(corner.logic_delay_ps > 0.0)) fail(seen["logic_delay_ps"], "logic_delay_ps must be positive");
    if (!(corner.cal_load_ps > 0.0)) fail(seen["cal_load_ps"], "cal_load_ps must be positive");
    return corner;
  }

 private:
  std::vector<Line> lines_;
  std::string source_;
};

}  // namespace

Corner parse_corner(const std::string& text, const std::string& source) {
  return Reader(split_lines(text), source).read();
}

Corner read_corner(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path + ": cannot open");
  std::ostringstream text;
  text << in.rdbuf();
  return parse_corner(text.str(), path);
}

}  // namespace yqs
