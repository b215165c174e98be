// Runs shared by the model program and the logic bench
#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "loop.hpp"

namespace yqs {

constexpr double kResetHoldPs = 100000.0;
constexpr long kRegisterResetClocks = 3;

// what each window in tracking moves the 360 deg tap, signed by the decision that asked for it
struct StepStats {
  double smallest = 0.0;
  double largest = 0.0;
  double total = 0.0;
  long updates = 0;
  void add(double step_ps);
  double mean() const { return updates ? total / updates : 0.0; }
};

struct ColdStart {
  bool locked = false;
  double release_ps = 0.0;
  double lock_time_ps = 0.0;   // reset release to the lock flag
  Codes codes;                 // at the lock flag
};

// register values of a calibrated loop, with codes moved off lock
struct Preset {
  uint16_t control = 0, ref_ps = 0, ratio = 0, fine_step = 0, step_k = 0, offset = 0;
  std::array<uint16_t, kSegments> code{};
  Codes codes;
  double line_ps = 0.0;        // of the preset codes
  double target_ps = 0.0;      // lock line plus the offset asked for
};

// A run's rising clk_logic edges, taken in tracking only: the updates of k counts apart from the
// exchange windows. The counts that follow an exchange window go the way its decision asked.
class StepRecorder {
 public:
  explicit StepRecorder(Loop& loop) : loop_(loop) {}
  void take(const Update& u);
  StepStats stats;
  StepStats exchanges;
  bool enabled = true;

 private:
  Loop& loop_;
  bool pending_ = false;
  bool pending_up_ = false;
};

bool exchanged(const Update& u);

// Also writes LOWEST and FINE_STEP where the table describes its own line.
double release_reset(Loop& loop, bool write_ref_ps = true);
ColdStart cold_start(Loop& loop, double limit_ps);
uint16_t code_register(const Codes& codes, int segment);
Codes deal(const std::array<int, kSegments>& coarse, int total_fine, int offset);
Preset make_preset(Loop& loop, double offset_ps);
void write_preset(Loop& loop, const Preset& preset);
bool preset_before_reference(Loop& loop, const Preset& preset);
double mean_fine_lsb(const Corner& corner, const Codes& codes);

// the time of the first edge from which |error - center| stays under the bound for `hold` edges;
// negative when it never does
double recovery_ps(const std::vector<std::pair<double, double>>& errors, double center_ps, double bound_ps,
                   size_t hold);

// the worst of several values, picked one way or the other
double largest_of(const std::vector<double>& values);
double smallest_of(const std::vector<double>& values);

}  // namespace yqs
