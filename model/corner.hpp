// Model input of one corner: segment and offset DAC tables, detector flip points, clock delays
#pragma once

#include <array>
#include <stdexcept>
#include <string>

namespace yqs {

constexpr int kCoarseCodes = 8;
constexpr int kFineCodes = 64;
constexpr int kOffsetCodes = 32;

struct InputError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Corner {
  std::string name;
  double vdd = 0.0;
  double temp = 0.0;
  std::array<std::array<double, kFineCodes>, kCoarseCodes> segment_ps{};
  std::array<std::array<double, kFineCodes>, kCoarseCodes> segment_fall_ps{};
  std::array<double, kOffsetCodes> offset_dac_ps{};
  double flip_main_ps = 0.0;
  double flip_zero_ps = 0.0;
  double ck0_skew_ps = 0.0;
  double window_delay_ps = 0.0;
  double logic_delay_ps = 0.0;
  double cal_load_ps = 0.0;
  // LOWEST and FINE_STEP as a driver writes them for this line, where their reset values, which
  // describe the drawn segment's line, do not; 0 where the table gives none
  double line_lowest_steps = 0.0;
  double line_fine_step_ps = 0.0;

  double segment(int coarse, int fine) const { return segment_ps.at(coarse).at(fine); }
  double segment_fall(int coarse, int fine) const { return segment_fall_ps.at(coarse).at(fine); }

  // mean fine count of one segment at a coarse code
  double fine_lsb(int coarse) const {
    return (segment_ps.at(coarse)[kFineCodes - 1] - segment_ps.at(coarse)[0]) / (kFineCodes - 1);
  }
};

Corner read_corner(const std::string& path);
Corner parse_corner(const std::string& text, const std::string& source);

}  // namespace yqs
