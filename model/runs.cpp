#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace yqs {

void StepStats::add(double step_ps) {
  if (updates == 0 || step_ps < smallest) smallest = step_ps;
  if (updates == 0 || step_ps > largest) largest = step_ps;
  ++updates;
  total += step_ps;
}

bool exchanged(const Update& u) {
  for (int s = 0; s < kSegments; ++s)
    if (u.after.coarse(s) != u.before.coarse(s)) return true;
  return false;
}

// An early decision asks for a longer line, so its correction counts positive when the tap moves
// later, and a late decision's when it moves earlier. A wrong-way correction reads negative.
void StepRecorder::take(const Update& u) {
  if (u.state_before != kTrack || u.state != kTrack) {
    pending_ = false;
    return;
  }
  if (!enabled || u.after == u.before) return;
  bool up = pending_ ? pending_up_ : u.decision;
  double moved = loop_.tap_error_ps(u.after) - loop_.tap_error_ps(u.before);
  double step = up ? moved : -moved;
  if (exchanged(u)) {
    exchanges.add(step);
    pending_ = true;
    pending_up_ = up;
  } else {
    stats.add(step);
    pending_ = false;
  }
}

// The register file leaves reset through its synchroniser a few logic clocks after rst_n, and a
// write before that is lost, so software waits for it. Returns the time rst_n was released.
double release_reset(Loop& loop, bool write_ref_ps) {
  loop.set_reset(true);
  loop.run_for(kResetHoldPs);
  loop.set_reset(false);
  double released = loop.now();
  long from = loop.updates();
  loop.run_until([&] { return loop.updates() >= from + kRegisterResetClocks; }, kResetHoldPs);

  uint16_t control = loop.read(kControl);
  if (!(control & 1)) loop.write(kControl, control | 1);
  if (write_ref_ps) loop.write(kRefPs, static_cast<uint16_t>(std::lround(loop.period())));
  const Corner& c = loop.corner();
  if (c.line_lowest_steps > 0.0) loop.write(kLowest, static_cast<uint16_t>(std::lround(16.0 * c.line_lowest_steps)));
  if (c.line_fine_step_ps > 0.0) loop.write(kFineStep, static_cast<uint16_t>(std::lround(256.0 * c.line_fine_step_ps)));
  return released;
}

ColdStart cold_start(Loop& loop, double limit_ps) {
  ColdStart run;
  run.release_ps = release_reset(loop);
  run.locked = loop.run_until([&] { return loop.locked(); }, limit_ps);
  run.lock_time_ps = loop.now() - run.release_ps;
  run.codes = loop.outputs();
  return run;
}

uint16_t code_register(const Codes& codes, int segment) {
  return static_cast<uint16_t>(codes.coarse(segment) | codes.fine[segment] << 8);
}

// total fine count F dealt so that the four codes differ by at most one
Codes deal(const std::array<int, kSegments>& coarse, int total_fine, int offset) {
  Codes codes;
  total_fine = std::clamp(total_fine, 0, kSegments * (kFineCodes - 1));
  for (int s = 0; s < kSegments; ++s) {
    codes.therm[s] = thermometer(coarse[s]);
    codes.fine[s] = total_fine / kSegments + (s < total_fine % kSegments ? 1 : 0);
  }
  codes.offset = offset;
  return codes;
}

// The codes of the calibrated loop, moved so that the line is offset_ps off the lock line: the
// locked coarse codes, or one segment a coarse step away, with the F that comes closest.
Preset make_preset(Loop& loop, double offset_ps) {
  Preset p;
  p.control = loop.read(kControl);
  p.ref_ps = loop.read(kRefPs);
  p.ratio = loop.read(kRatio);
  p.fine_step = loop.read(kFineStep);
  p.step_k = loop.read(kStepK);
  p.offset = loop.read(kOffset) & 0x1f;
  p.target_ps = loop.lock_line_ps(p.offset) + offset_ps;

  const Codes& locked = loop.outputs();
  std::array<int, kSegments> base{};
  for (int s = 0; s < kSegments; ++s) base[s] = locked.coarse(s);

  std::vector<std::array<int, kSegments>> candidates{base};
  for (int s = 0; s < kSegments; ++s)
    for (int move : {-1, 1}) {
      auto c = base;
      c[s] += move;
      if (c[s] >= 0 && c[s] <= kCoarseTop) candidates.push_back(c);
    }

  double best = INFINITY;
  for (const auto& coarse : candidates)
    for (int f = 0; f <= kSegments * (kFineCodes - 1); ++f) {
      Codes codes = deal(coarse, f, p.offset);
      double error = std::fabs(loop.line_ps(codes) - p.target_ps);
      if (error < best) {
        best = error;
        p.codes = codes;
      }
    }
  p.line_ps = loop.line_ps(p.codes);
  for (int s = 0; s < kSegments; ++s) p.code[s] = code_register(p.codes, s);
  return p;
}

void write_preset(Loop& loop, const Preset& p) {
  loop.write(kControl, p.control);
  loop.write(kRefPs, p.ref_ps);
  loop.write(kRatio, p.ratio);
  loop.write(kFineStep, p.fine_step);
  loop.write(kStepK, p.step_k);
  loop.write(kOffset, p.offset);
  for (int s = 0; s < kSegments; ++s) loop.write(kCode0 + s, p.code[s]);
  loop.write(kPreset, 1);
}

// as the transistor run starts: the logic reset and preset on its own clock, then the registers
// holding its codes when the reference starts
bool preset_before_reference(Loop& loop, const Preset& p) {
  loop.stop_reference();
  loop.set_reset(true);
  loop.clock_alone(2);
  loop.set_reset(false);
  loop.clock_alone(2);
  write_preset(loop, p);
  while (loop.writes_pending()) loop.clock_alone(1);
  for (int i = 0; i < 32 && loop.state() != kTrack; ++i) loop.clock_alone(1);
  bool tracking = loop.state() == kTrack;
  loop.load_registers_from_logic();
  loop.start_reference();
  return tracking;
}

// fine count at each segment's own code, a central difference inside the range
double mean_fine_lsb(const Corner& corner, const Codes& codes) {
  double sum = 0.0;
  for (int s = 0; s < kSegments; ++s) {
    int c = codes.coarse(s);
    int low = std::max(codes.fine[s] - 1, 0);
    int high = std::min(codes.fine[s] + 1, kFineCodes - 1);
    sum += (corner.segment(c, high) - corner.segment(c, low)) / (high - low);
  }
  return sum / kSegments;
}

double recovery_ps(const std::vector<std::pair<double, double>>& errors, double center_ps, double bound_ps,
                   size_t hold) {
  size_t inside = 0;
  for (size_t i = 0; i < errors.size(); ++i) {
    inside = std::fabs(errors[i].second - center_ps) < bound_ps ? inside + 1 : 0;
    if (inside == hold) return errors[i + 1 - hold].first;
  }
  return -1.0;
}

double largest_of(const std::vector<double>& values) {
  if (values.empty()) throw std::runtime_error("no values to pick the largest from");
  return *std::max_element(values.begin(), values.end());
}

double smallest_of(const std::vector<double>& values) {
  if (values.empty()) throw std::runtime_error("no values to pick the smallest from");
  return *std::min_element(values.begin(), values.end());
}

}  // namespace yqs
