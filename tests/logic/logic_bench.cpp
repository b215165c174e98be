// Self-checking bench of yqs_logic, its loops closed around the loop model at each corner
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "corner.hpp"
#include "loop.hpp"
#include "runs.hpp"

using namespace yqs;

namespace {

constexpr double kUs = 1e6;
constexpr double kLockLimitPs = 10 * kUs;   // the specification's reset-to-lock limit
constexpr double kStepLowPs = 4.0;
constexpr double kStepHighPs = 12.0;
constexpr double kExchangeLimitPs = 12.0;
constexpr double kTargetStepPs = 7.5;       // calibration's aim for an update
constexpr double kBoundaryShare = 0.02;     // a count this close to a k boundary takes either k
constexpr double kRatioCounts = 1.0;        // calibrated r against the step in the counts it crosses
constexpr double kRatioBandShare = 0.1;     // and against the step in the band's mean counts
constexpr int kLowestReset = 181;
constexpr double kRippleHz = 10e6;
constexpr double kRipplePs = 20.0;          // peak, at the 360 deg tap
constexpr double kWideDeltaPs = 100.0;      // falling behind rising in each segment, 4 delta of 400 ps
constexpr double kNarrowDeltaPs = 162.0;    // late window of 261 ps at 550 MHz
constexpr double kSlewShare = 0.8;          // drift in lock against the loop's slew rate
constexpr double kSlewDriftSpan = 0.06;     // supply factor 1 to 0.94 to 1.06 to 1
constexpr double kBandDriftShare = 0.3;     // drift across a band end against the slew rate
constexpr double kBandDriftPast = 0.015;    // past the point where a segment needs the other band
constexpr double kBandLockBelow = 0.01;     // lock line under four times the bottom of band + 1
constexpr double kSettlingSpan = 0.03;      // a supply settling after power-up
constexpr double kSettlingPerUs = 0.01;
constexpr double kSlowSpan = 0.01;          // a slow drift through the whole start
constexpr double kSlowPerUs = 0.001;
constexpr int kSeed = 7;

constexpr int kCauseRanOff = 1;
constexpr int kCauseNoFit = 2;
constexpr int kCauseOutOfRange = 4;
constexpr double kEstimateShare = 0.25;     // the flag never up with the line further than this from T

std::string cases_folder;
std::map<std::string, Corner> corners;
int failures = 0;
int listed_misses = 0;
int listed_premises = 0;

// Checks that fail of no bench fault, each listed in signoff/pending under an own key that starts
// with logic_miss: the case in double quotes, the check's name, the bound of its recorded figure
// in brackets and a colon before the reason. A reason that starts with "premise" marks a case
// whose premise the table does not hold; any other is a miss of the design.
//   logic_miss_name   "cold start ss_cold 460 MHz" update step [12.5, 14.5]: why it misses
// Every failure of a listed check must carry a figure inside its bound, or it fails; a listed
// check that never fails is a failure too, so that its row goes.
struct Listed {
  double low = 0.0;
  double high = 0.0;
  bool premise = false;
  bool seen = false;
};
std::map<std::pair<std::string, std::string>, Listed> listed;

void read_listed(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind("logic_miss", 0) != 0) continue;
    size_t open = line.find('"');
    size_t close = open == std::string::npos ? open : line.find('"', open + 1);
    size_t bracket = close == std::string::npos ? close : line.find('[', close);
    size_t shut = bracket == std::string::npos ? bracket : line.find(']', bracket);
    if (shut == std::string::npos || shut + 1 >= line.size() || line[shut + 1] != ':')
      throw std::runtime_error("garbled logic_miss row: " + line);
    std::string check = line.substr(close + 1, bracket - close - 1);
    check.erase(0, check.find_first_not_of(' '));
    check.erase(check.find_last_not_of(' ') + 1);
    if (check.empty()) throw std::runtime_error("logic_miss row without a check: " + line);

    Listed row;
    std::string bound = line.substr(bracket + 1, shut - bracket - 1);
    char* end = nullptr;
    row.low = std::strtod(bound.c_str(), &end);
    size_t comma = bound.find(',');
    if (end == bound.c_str() || comma == std::string::npos || bound.find_first_not_of(' ', end - bound.c_str()) != comma)
      throw std::runtime_error("logic_miss row without a bound: " + line);
    const char* second = bound.c_str() + comma + 1;
    row.high = std::strtod(second, &end);
    if (end == second || bound.find_first_not_of(' ', end - bound.c_str()) != std::string::npos ||
        !std::isfinite(row.low) || !std::isfinite(row.high) || row.low > row.high)
      throw std::runtime_error("logic_miss row without a bound: " + line);
    std::string reason = line.substr(shut + 2);
    reason.erase(0, reason.find_first_not_of(' '));
    if (reason.empty()) throw std::runtime_error("logic_miss row without a reason: " + line);
    row.premise = reason.rfind("premise", 0) == 0;

    if (!listed.emplace(std::make_pair(line.substr(open + 1, close - open - 1), check), row).second)
      throw std::runtime_error("logic_miss row listed twice: " + line);
  }
}

double period_of(double mhz) { return 1e6 / mhz; }

std::string format(const char* f, ...) {
  char text[400];
  va_list args;
  va_start(args, f);
  std::vsnprintf(text, sizeof text, f, args);
  va_end(args);
  return text;
}

const Corner& corner(const std::string& name) {
  auto it = corners.find(name);
  if (it == corners.end()) it = corners.emplace(name, read_corner(cases_folder + "/model_" + name + ".txt")).first;
  return it->second;
}

bool same_line(const Codes& a, const Codes& b) { return a.therm == b.therm && a.fine == b.fine; }

// One closed loop with the checks that hold in every case. A check that fails counts once in its
// case; its first failure is printed with its time and later ones are only counted. A listed
// check's every failure is held to its bound instead.
class Case {
 public:
  Case(const std::string& name, const std::string& corner_name, double mhz)
      : name_(name + " " + corner_name + format(" %.0f MHz", mhz)), loop(corner(corner_name), period_of(mhz)),
        steps(loop) {
    loaded_.fill(-1);
    loop.on_update = [this](const Update& u) {
      steps.take(u);
      always(u);
      if (on_update) on_update(u);
    };
    loop.on_fault = [this](double t, const std::string& what) { fail("line register", t, what); };
    loop.on_locked = [this](double t, bool locked) {
      if (on_locked) on_locked(t, locked);
    };
    loop.on_window = [this](double t, bool open) { window(t, open); };
  }

  ~Case() {
    std::string extra;
    for (auto& [check, count] : seen_)
      if (count > 1) extra += format(", %s failed %d times", check.c_str(), count);
    std::printf("case %s: %s%s%s\n", name_.c_str(), seen_.empty() ? "ok" : format("%zu failed", seen_.size()).c_str(),
                note_.empty() ? "" : (", " + note_).c_str(), extra.c_str());
  }

  // figure: the failing value, judged against a listed check's bound
  void fail(const std::string& check, double time_ps, const std::string& what, double figure = NAN) {
    bool first = seen_[check]++ == 0;
    auto it = listed.find({name_, check});
    if (it != listed.end()) {
      Listed& row = it->second;
      if (!(figure >= row.low && figure <= row.high)) {
        ++failures;
        std::printf("FAIL %s at %.3f us: %s: %s, figure %g outside its listed bound [%g, %g]\n", name_.c_str(),
                    time_ps * 1e-6, check.c_str(), what.c_str(), figure, row.low, row.high);
        return;
      }
      if (!row.seen) {
        ++(row.premise ? listed_premises : listed_misses);
        std::printf("%s %s at %.3f us: %s: %s (listed in signoff/pending)\n", row.premise ? "PREMISE" : "MISS",
                    name_.c_str(), time_ps * 1e-6, check.c_str(), what.c_str());
      }
      row.seen = true;
      return;
    }
    if (first) {
      ++failures;
      std::printf("FAIL %s at %.3f us: %s: %s\n", name_.c_str(), time_ps * 1e-6, check.c_str(), what.c_str());
    }
  }
  void expect(bool ok, const std::string& check, const std::string& what, double figure = NAN) {
    if (!ok) fail(check, loop.now(), what, figure);
  }
  void note(const std::string& text) { note_ += (note_.empty() ? "" : ", ") + text; }

  // reset released, REF_PS written unless left at its reset
  void release(bool write_ref_ps = true) { release_ps = release_reset(loop, write_ref_ps); }

  // cold start to the lock flag, within the specification's limit
  bool start(bool write_ref_ps = true) {
    release(write_ref_ps);
    bool locked = loop.run_until([&] { return loop.locked(); }, kLockLimitPs);
    expect(locked, "lock", format("no lock flag within 10 us, state %d, codes %s", loop.state(),
                                  loop.outputs().text().c_str()));
    if (locked) note(format("lock %.2f us", (loop.now() - release_ps) * 1e-6));
    return locked;
  }

  // run until the lock flag is up again after a disturbance
  bool relock(const std::string& after, double limit_ps = kLockLimitPs) {
    double from = loop.now();
    bool locked = loop.run_until([&] { return loop.locked(); }, limit_ps);
    expect(locked, "relock", format("no lock flag within %.0f us after %s, state %d", limit_ps * 1e-6, after.c_str(),
                                    loop.state()));
    if (locked) note(format("relock %.2f us after %s", (loop.now() - from) * 1e-6, after.c_str()));
    return locked;
  }

  // the mean line over a tracking run, against one period plus the flip point
  void check_lock_point(double duration_ps) {
    double sum = 0.0;
    long count = 0;
    auto previous = on_update;
    on_update = [&](const Update& u) {
      if (previous) previous(u);
      if (u.state == kTrack) {
        sum += loop.line_ps(u.after);
        ++count;
      }
    };
    loop.run_for(duration_ps);
    on_update = previous;
    double target = loop.lock_line_ps(loop.outputs().offset);
    double bound = steps.stats.updates ? std::max(std::fabs(steps.stats.smallest), std::fabs(steps.stats.largest))
                                       : kStepHighPs;
    expect(count > 0 && std::fabs(sum / count - target) <= bound, "lock at one period",
           format("mean line %.1f ps against %.1f ps, bound %.1f ps", count ? sum / count : NAN, target, bound));
  }

  // every update in tracking 4 to 12 ps in the direction its decision asked for, and every
  // exchange window within 12 ps either way
  void check_steps() {
    expect(steps.stats.updates > 0, "update step", "no update in tracking");
    if (steps.stats.updates) {
      expect(steps.stats.smallest >= kStepLowPs && steps.stats.largest <= kStepHighPs, "update step",
             format("%+.2f to %+.2f ps over %ld updates, outside +4 to +12 ps", steps.stats.smallest,
                    steps.stats.largest, steps.stats.updates),
             steps.stats.largest > kStepHighPs ? steps.stats.largest : steps.stats.smallest);
      note(format("steps %+.1f to %+.1f ps", steps.stats.smallest, steps.stats.largest));
    }
    if (steps.exchanges.updates) {
      expect(steps.exchanges.smallest >= -kExchangeLimitPs && steps.exchanges.largest <= kExchangeLimitPs,
             "exchange window", format("%+.2f to %+.2f ps over %ld exchange windows, outside 12 ps either way",
                                       steps.exchanges.smallest, steps.exchanges.largest, steps.exchanges.updates),
             steps.exchanges.largest > kExchangeLimitPs ? steps.exchanges.largest : steps.exchanges.smallest);
      note(format("exchange windows %+.1f to %+.1f ps", steps.exchanges.smallest, steps.exchanges.largest));
    }
  }

  std::string name_;
  Loop loop;
  StepRecorder steps;
  double release_ps = 0.0;
  std::function<void(const Update&)> on_update;
  std::function<void(double, bool)> on_locked;

 private:
  void always(const Update& u) {
    double t = u.time_ps;
    for (int s = 0; s < kSegments; ++s) {
      if (!u.after.valid(s))
        fail("code range", t, format("segment %d thermometer 0x%02x fine %d", s, u.after.therm[s], u.after.fine[s]));
      // Codes may go anywhere in reset. Verilator resets a flop on the edge of its reset, so flops
      // whose synchronised reset starts low only clear at the first clock.
      int moved = std::abs(u.after.coarse(s) - u.before.coarse(s));
      if (moved > 1 && !loop.in_reset())
        fail("coarse step", t, format("segment %d coarse %d to %d in one update (state %d)", s, u.before.coarse(s),
                                      u.after.coarse(s), u.state_before));
      uint16_t code = loop.read(kCode0 + s);
      if ((code & 0xf) != u.after.coarse(s) || (code >> 8 & 0x3f) != u.after.fine[s] || (code & 0xc0f0))
        fail("code readback", t, format("CODE%d reads 0x%04x against %s", s, code, u.after.text().c_str()));
    }
    if ((loop.read(kOffset) & 0x1f) != u.after.offset)
      fail("code readback", t, format("OFFSET reads %d against %d", loop.read(kOffset) & 0x1f, u.after.offset));

    // an exchange window moves one segment's codes and nothing else
    if (u.state_before == kTrack && u.state == kTrack && exchanged(u)) {
      int touched = 0;
      for (int s = 0; s < kSegments; ++s)
        touched += u.after.coarse(s) != u.before.coarse(s) || u.after.fine[s] != u.before.fine[s];
      if (touched > 1) fail("exchange window alone", t, format("%d segments changed codes with an exchange", touched));
    }

    if (u.state > kFail) fail("state", t, format("STATUS state %d", u.state));
    if (((u.status >> 4) & 1) != u.locked) fail("status lock bit", t, format("STATUS 0x%04x, flag %d", u.status, u.locked));
    if (u.cal_en && u.state != kCalibrate) fail("load outside calibration", t, format("cal_en high in state %d", u.state));
    double longest = std::max(loop.line_ps(u.after), loop.line_now_ps());
    double shortest = std::min(loop.line_ps(u.after), loop.line_now_ps());
    if (u.locked && (longest > (1 + kEstimateShare) * loop.period() || shortest < (1 - kEstimateShare) * loop.period()))
      fail("flag far from one period", t, format("flag up with the line at %.0f to %.0f ps, period %.0f ps", shortest,
                                                 longest, loop.period()));

    if (!loop.in_reset() && loop.reference_running() && !same_line(u.after, u.before)) ++moves_since_window_;
  }

  // Each window loads the codes of at most one logic update, and moves no coarse code by more
  // than one.
  void window(double t, bool open) {
    if (open) {
      if (moves_since_window_ > 1)
        fail("one update a window", t, format("the codes moved %d times since the last window", moves_since_window_));
      moves_since_window_ = 0;
      return;
    }
    const Codes& line = loop.line_codes();
    for (int s = 0; s < kSegments; ++s) {
      if (loop.in_reset()) {
        loaded_[s] = -1;
        continue;
      }
      if (loaded_[s] >= 0 && std::abs(line.coarse(s) - loaded_[s]) > 1)
        fail("coarse step a window", t, format("segment %d loaded coarse %d after %d", s, line.coarse(s), loaded_[s]));
      loaded_[s] = line.coarse(s);
    }
  }

  std::map<std::string, int> seen_;
  std::string note_;
  int moves_since_window_ = 0;
  std::array<int, kSegments> loaded_{};
};

// The coarse step that calibration takes against the table, over the mean fine count of the two
// bands. An exchange moves a segment's fine code by round(r), some 25 to 45 counts, so r is right
// when it spans a coarse step in the band's mean counts. On the drawn segment's tables two
// neighbouring counts are 0.7 to 1.25 of the mean, so the mean of the counts beside the lock codes,
// the first reference, moved r's target by up to 15% from one lock point to the next.
double table_ratio(const Corner& corner, int from, int to, const Codes& codes) {
  double lsb = 0.0;
  for (int c : {from, to}) lsb += (corner.segment(c, kFineCodes - 1) - corner.segment(c, 0)) / (kFineCodes - 1) / 2;
  return std::fabs(corner.segment(from, codes.fine[0]) - corner.segment(to, codes.fine[0])) / lsb;
}

// The k nearest 8 ps for the table's mean count at the lock codes, scaled by the supply at
// calibration; where that count lies within 2% of a k boundary, either neighbour.
bool k_fits(int step_k, double lsb) {
  int nearest = std::clamp(static_cast<int>(std::lround(kTargetStepPs / lsb)), 1, 15);
  if (step_k == nearest) return true;
  int other = step_k < nearest ? step_k : nearest;   // boundary between other and other + 1
  if (std::abs(step_k - nearest) != 1) return false;
  double boundary = kTargetStepPs / (other + 0.5);
  return std::fabs(lsb - boundary) <= kBoundaryShare * boundary;
}

double band_lsb(const Corner& corner, const Codes& codes, double scale) {
  double sum = 0.0;
  for (int s = 0; s < kSegments; ++s) sum += corner.fine_lsb(codes.coarse(s));
  return scale * sum / kSegments;
}

// The total fine count, fractional, at which the line with these coarse codes is target_ps long,
// F dealt round-robin as the logic deals it; NaN where no F reaches it.
double count_at(const Loop& loop, std::array<int, kSegments> coarse, double target_ps) {
  double below = loop.line_ps(deal(coarse, 0, 0));
  for (int f = 0; f < kSegments * (kFineCodes - 1); ++f) {
    double above = loop.line_ps(deal(coarse, f + 1, 0));
    if (below <= target_ps && target_ps <= above && above > below) return f + (target_ps - below) / (above - below);
    below = above;
  }
  return NAN;
}

// The coarse step that calibration takes, in the counts that F crosses at the codes it takes it
// from: F at lock before and after segment 0 steps, with the calibration load where it is on.
double local_ratio(const Loop& loop, int from, int to, const Codes& codes, bool loaded) {
  std::array<int, kSegments> before{}, after{};
  for (int s = 0; s < kSegments; ++s) before[s] = after[s] = codes.coarse(s);
  before[0] = from;
  after[0] = to;
  double target = loop.lock_line_ps(codes.offset) + (loaded ? loop.corner().cal_load_ps : 0.0);
  return std::fabs(count_at(loop, after, target) - count_at(loop, before, target));
}

// r within one count of the coarse step in the counts that calibration crosses, and within a
// tenth of the step in the band's mean count, which an exchange moves across; k as above
void check_calibration(Case& k, int from, int to, const Codes& step_codes, const Codes& lock_codes, double scale) {
  Loop& loop = k.loop;
  const Corner& corner = loop.corner();
  double r = loop.read(kRatio) / 4.0;
  k.expect(from >= 0, "calibration step", "no coarse step of segment 0 seen in calibration");
  if (from >= 0) {
    double r_local = local_ratio(loop, from, to, step_codes, from == 0 && to == 1);
    double r_band = table_ratio(corner, from, to, step_codes);
    k.expect(std::fabs(r - r_local) <= kRatioCounts, "calibrated r",
             format("r %.2f against %.2f counts crossed (coarse %d to %d)", r, r_local, from, to), r - r_local);
    k.expect(std::fabs(r - r_band) <= kRatioBandShare * r_band, "r against the band",
             format("r %.2f against %.2f mean counts of the band (coarse %d to %d)", r, r_band, from, to),
             (r - r_band) / r_band);
  }
  double lsb = band_lsb(corner, lock_codes, scale);
  int step_k = loop.read(kStepK);
  k.expect(k_fits(step_k, lsb), "calibrated k", format("k %d against a %.3f ps mean count", step_k, lsb), step_k);
}

// cold start

void cold_start_case(const std::string& c, double mhz) {
  Case k("cold start", c, mhz);

  // the coarse step that calibration takes, and the codes it takes it from
  int cal_from = -1, cal_to = -1;
  Codes cal_codes;
  k.on_update = [&](const Update& u) {
    if (u.state == kCalibrate && cal_from < 0 && u.after.coarse(0) != u.before.coarse(0)) {
      cal_from = u.before.coarse(0);
      cal_to = u.after.coarse(0);
      cal_codes = u.before;
    }
  };
  if (!k.start()) return;
  k.on_update = nullptr;
  Loop& loop = k.loop;

  uint16_t status = loop.read(kStatus);
  k.expect((status & 0xf) == kTrack && (status >> 4 & 1) && !(status >> 9 & 1), "status in lock",
           format("STATUS 0x%04x", status));

  // offset: the largest code still early of the second detector's flip point
  const Corner& corner = loop.corner();
  int offset = loop.outputs().offset;
  bool below = corner.ck0_skew_ps + corner.offset_dac_ps[offset] < corner.flip_zero_ps;
  bool next_above = offset == kOffsetCodes - 1 || corner.ck0_skew_ps + corner.offset_dac_ps[offset + 1] >= corner.flip_zero_ps;
  k.expect(below && next_above, "offset calibration",
           format("code %d: %.1f ps against a flip point of %.1f ps", offset,
                  corner.ck0_skew_ps + corner.offset_dac_ps[offset], corner.flip_zero_ps));

  // r against the coarse step that calibration took: coarse steps differ at the tap group
  // crossing, so the step at the lock codes can be another one
  check_calibration(k, cal_from, cal_to, cal_codes, loop.outputs(), 1.0);

  bool dropped = false;
  k.on_locked = [&](double, bool locked) { dropped |= !locked; };
  k.check_lock_point(3 * kUs);
  k.expect(!dropped, "flag stays up", "lock flag fell in steady tracking");
  k.check_steps();
}

// RV19: the search ends at coarse 0, so calibration steps segment 0 up and back with the load on
// for all three of its counts; the load's delay drops out of r
void step_up_calibration_case(const std::string& c, double mhz) {
  Case k("step-up calibration", c, mhz);
  const Corner& corner = k.loop.corner();
  int search_end = -1, rises = 0, falls = 0, steps_up = 0, steps_back = 0, unloaded_counts = 0;
  bool rise_at_entry = false, fall_at_end = false, was_on = false;
  int f0 = -1, fa = -1;
  Codes cal_codes;
  k.on_update = [&](const Update& u) {
    if (u.state_before == kSearch && u.state == kAcquire) search_end = u.after.coarse(1);
    if (u.cal_en && !was_on) {
      ++rises;
      rise_at_entry = u.state_before == kAcquire && u.state == kCalibrate;
      f0 = u.before.total_fine();
    }
    if (!u.cal_en && was_on) {
      ++falls;
      fall_at_end = u.state_before == kCalibrate && u.before.coarse(0) == u.before.coarse(1) &&
                    u.after.coarse(0) == u.after.coarse(1);
    }
    if (u.cal_en && u.after.coarse(0) > u.before.coarse(0)) {
      ++steps_up;
      fa = u.before.total_fine();
      cal_codes = u.before;
    }
    if (u.cal_en && u.after.coarse(0) < u.before.coarse(0)) ++steps_back;
    // every count of the calibration with the load on, up to the window that restores F_0
    if (u.state_before == kCalibrate && u.state == kCalibrate && !same_line(u.after, u.before) && !u.cal_en && !was_on)
      ++unloaded_counts;
    was_on = u.cal_en;
  };
  bool locked = k.start();
  k.on_update = nullptr;
  k.expect(search_end == 0, "search end", format("search ended at shared coarse %d, the case needs 0", search_end));
  k.expect(steps_up == 1 && steps_back == 1, "calibration steps up and back",
           format("segment 0 stepped up %d and back %d times with the load on", steps_up, steps_back));
  k.expect(rises == 1 && falls == 1 && rise_at_entry && fall_at_end, "load over the three counts",
           format("cal_en rose %d times (at the entry to calibration %d), fell %d times (after the step back %d)",
                  rises, rise_at_entry, falls, fall_at_end));
  k.expect(unloaded_counts == 0, "load over the three counts",
           format("%d calibration counts without the load", unloaded_counts));

  Codes codes = k.loop.outputs();
  double lsb = mean_fine_lsb(corner, codes);
  double load_counts = corner.cal_load_ps / lsb;
  k.expect(f0 >= 0 && fa >= 0 && std::fabs(fa - f0 - load_counts) <= 0.25 * load_counts + 2, "F with the load",
           format("F %d without the load, %d with it, against %.1f counts of load", f0, fa, load_counts));
  if (steps_up == 1) {
    check_calibration(k, 0, 1, cal_codes, codes, 1.0);
    k.note(format("F %d, %d with the load, r %.2f against %.2f", f0, fa, k.loop.read(kRatio) / 4.0,
                  table_ratio(corner, 0, 1, cal_codes)));
  }
  if (!locked) return;
  k.check_lock_point(2 * kUs);
  k.check_steps();
}

// calibration that cannot succeed: FAIL with its cause, the flag low throughout
void calibration_failure_case(const std::string& table, double mhz, int cause) {
  Case k("calibration fails", table, mhz);
  bool flag = false;
  k.on_locked = [&](double, bool locked) { flag |= locked; };
  k.release();
  k.loop.run_until([&] { return k.loop.state() == kFail; }, 20 * kUs);
  k.loop.run_for(2 * kUs);
  uint16_t status = k.loop.read(kStatus);
  k.expect((status & 0xf) == kFail, "ends in FAIL", format("STATUS 0x%04x", status));
  k.expect(status >> 9 & 1, "failure bit", format("STATUS 0x%04x", status));
  k.expect((status >> 10 & 7) == cause, "failure cause", format("cause %d, expected %d", status >> 10 & 7, cause));
  k.expect(!flag && !k.loop.locked(), "flag low", "lock flag rose");
  k.expect(!k.loop.cal_en(), "load off", "cal_en high in FAIL");
  k.note(format("STATUS 0x%04x", status));
}

// a line whose highest codes reach two periods: the search ends short of one period and the loop
// locks at one; on the ss table whose late window is narrower than four segments' coarse steps, a
// search that judged only shared codes would step past the window and lock at two periods
void two_periods_case(const std::string& table, double mhz) {
  Case k("line reaching two periods", table, mhz);
  Codes top = deal({kCoarseTop, kCoarseTop, kCoarseTop, kCoarseTop}, 4 * (kFineCodes - 1), 0);
  k.expect(k.loop.line_ps(top) > 2 * period_of(mhz), "case table", format("highest line %.0f ps", k.loop.line_ps(top)));
  double search_end = -1.0;
  k.on_update = [&](const Update& u) {
    if (u.state_before == kSearch && u.state == kAcquire) search_end = k.loop.line_ps(u.after);
  };
  bool locked = k.start();
  k.on_update = nullptr;
  double target = k.loop.lock_line_ps(k.loop.outputs().offset);
  k.expect(search_end > 0.0 && search_end < target, "search ends short of one period",
           search_end > 0.0 ? format("search ended at a %.0f ps line against %.0f ps", search_end, target)
                            : format("no search end, state %d", k.loop.state()));
  if (locked) k.check_lock_point(2 * kUs);
}

// flip point past the DAC's last code: code 31, STATUS[13], and the loop still locks
void offset_range_case() {
  Case k("offset beyond the DAC", "offset_range", 500);
  bool locked = k.start();
  uint16_t status = k.loop.read(kStatus);
  k.expect(k.loop.outputs().offset == 31, "offset at its end", format("offset code %d", k.loop.outputs().offset));
  k.expect(status >> 13 & 1, "offset end bit", format("STATUS 0x%04x", status));
  if (locked) k.check_lock_point(2 * kUs);
}

// RV6: decisions that follow 10 MHz ripple in lock must not move the line
void ripple_case(const std::string& c, double mhz) {
  Case k("ripple", c, mhz);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(2 * kUs);

  double low = INFINITY, high = -INFINITY;
  k.on_update = [&](const Update& u) {
    low = std::min(low, loop.line_ps(u.after));
    high = std::max(high, loop.line_ps(u.after));
  };
  loop.run_for(4 * kUs);
  double quiet = high - low;

  // the ripple lengthens the line when its sine is positive, so the tap then reads late
  long agree = 0, compared = 0;
  const double period = loop.period();
  loop.on_trace = [&](const char* signal, double t, int value) {
    if (std::strcmp(signal, "pd")) return;
    double phase = std::sin(2 * M_PI * kRippleHz * (t - period) * 1e-12);
    if (std::fabs(phase) < 0.5) return;
    ++compared;
    agree += (phase < 0) == (value != 0);
  };
  low = INFINITY;
  high = -INFINITY;
  loop.set_ripple(kRipplePs, kRippleHz);
  loop.run_for(6 * kUs);
  loop.set_ripple(0.0, 0.0);
  loop.on_trace = nullptr;

  double largest = k.steps.stats.updates ? k.steps.stats.largest : kStepHighPs;
  k.expect(compared > 0 && agree > 0.8 * compared, "decisions follow the ripple",
           format("%ld of %ld samples follow it", agree, compared));
  k.expect(high - low <= quiet + largest + 0.5, "line still under ripple",
           format("line moved %.1f ps peak to peak under ripple, %.1f ps without", high - low, quiet));
  k.note(format("line %.1f ps pp quiet, %.1f ps under ripple", quiet, high - low));
}

// RV7: band crossings in tracking, every update in band and at most one exchange in it. The lock
// starts at 450 MHz, because at ss one band holds the line from 450 to 550 MHz once the search has
// ended at coarse 0, as it does at 500 MHz, and a start there would cross no band at all.
void band_crossing_case(const std::string& c) {
  Case k("band crossing", c, 450);
  if (!k.start()) return;
  Loop& loop = k.loop;
  double worst = 0.0;
  k.on_update = [&](const Update& u) {
    if (u.state == kTrack) worst = std::max(worst, std::fabs(loop.tap_error_ps(u.after)));
  };
  for (double mhz : {550.0, 450.0, 500.0}) {
    loop.ramp_period(50.0, period_of(mhz));
    loop.run_until([&] { return !loop.ramping(); }, 30 * kUs);
    loop.run_for(kUs);
  }
  k.expect(k.steps.exchanges.updates > 0, "exchange seen", "no exchange over the ramps", k.steps.exchanges.updates);
  k.expect(worst <= 3 * kStepHighPs, "tracking error", format("tap error reached %.1f ps in the ramps", worst));
  k.check_steps();
  k.note(format("%ld exchanges", k.steps.exchanges.updates));
}

// The loop's slew rate in ps of line a us: k counts of the band's mean count every N decisions,
// one a logic clock of eight reference periods
double slew_ps_per_us(Loop& loop) {
  int step_k = loop.read(kStepK);
  int threshold = loop.read(kControl) >> 10 & 7;
  double lsb = band_lsb(loop.corner(), loop.outputs(), loop.supply_scale());
  return step_k * lsb / (threshold * 8.0 * loop.period()) * kUs;
}

// RV23: a supply drift at 0.8 of the loop's slew rate, down and up, in lock. Tracking follows it
// and the logic never searches; the flag may fall on a one-sided run and rises again.
void slew_drift_case(const std::string& c, double mhz) {
  Case k("supply drift at 0.8 of the slew rate", c, mhz);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  double per_us = kSlewShare * slew_ps_per_us(loop) / loop.line_now_ps();
  bool searched = false;
  int falls = 0;
  double worst = 0.0;
  k.on_update = [&](const Update& u) {
    searched |= u.state == kSearch;
    if (u.state == kTrack) worst = std::max(worst, std::fabs(loop.tap_error_ps(u.after)));
  };
  k.on_locked = [&](double, bool locked) { falls += !locked; };
  for (double target : {1.0 - kSlewDriftSpan, 1.0 + kSlewDriftSpan, 1.0}) {
    loop.ramp_supply_scale(per_us, target);
    loop.run_until([&] { return loop.supply_scale() == target; }, 40 * kUs);
  }
  loop.run_for(2 * kUs);
  k.on_update = nullptr;
  k.expect(!searched, "no search in the drift", "the logic searched again in a drift it can follow");
  k.expect(loop.locked(), "flag up after the drift", "lock flag low 2 us after the drift");
  k.check_lock_point(2 * kUs);
  k.check_steps();
  k.note(format("supply %.2f%%/us, tap error up to %.1f ps, flag fell %d times", 100 * per_us, worst, falls));
}

// RV20, RV21: a supply drift in tracking carries exchanges across one band end both ways. The
// reference puts the lock a little below the bottom of band + 1, where the search ends in band,
// and the supply factor ramps a little past the point where a segment needs band + 1, then band,
// then band + 1 again, so that the segments have to exchange across the end both ways. The
// search steps coarse codes only, so a lock above the bottom of the top band would run it off.
// Where the reference lies outside 450 to 550 MHz the case still runs: it tests the logic's
// exchanges at every band end of the table.
void band_end_case(const std::string& c, int band) {
  const Corner& table = corner(c);
  double top = table.segment(band, kFineCodes - 1), bottom = table.segment(band + 1, 0);
  double mhz = 1e6 / (kSegments * bottom * (1 - kBandLockBelow) - (table.flip_main_ps - table.ck0_skew_ps));
  Case k(format("drift across band end %d to %d", band, band + 1), c, mhz);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  double needed = loop.lock_line_ps(loop.outputs().offset) / kSegments;
  double per_us = kBandDriftShare * slew_ps_per_us(loop) / loop.line_now_ps();

  int up = 0, down = 0;
  bool searched = false;
  k.on_update = [&](const Update& u) {
    searched |= u.state == kSearch;
    if (u.state_before != kTrack || u.state != kTrack) return;
    for (int s = 0; s < kSegments; ++s) {
      up += u.before.coarse(s) == band && u.after.coarse(s) == band + 1;
      down += u.before.coarse(s) == band + 1 && u.after.coarse(s) == band;
    }
  };
  const double targets[] = {needed / bottom * (1 + kBandDriftPast), needed / top * (1 - kBandDriftPast),
                            needed / bottom * (1 + kBandDriftPast)};
  for (double target : targets) {
    loop.ramp_supply_scale(per_us, target);
    loop.run_until([&] { return loop.supply_scale() == target; }, 60 * kUs);
    loop.run_for(2 * kUs);
  }
  k.on_update = nullptr;
  k.expect(down > 0 && up > 0, "exchanges both ways", format("%d down and %d up", down, up), std::min(up, down));
  k.expect(!searched, "no search in the drift", "the logic searched again in the drift");
  k.check_steps();
  k.note(format("supply factor %.3f to %.3f, k %d, %d exchanges down and %d up across it", targets[0], targets[1],
                loop.read(kStepK), down, up));
}

// RV24: a cold start with the supply drifting through calibration, from `from` to 1 at per_us.
// A drift that A and A' see as more than a count apart repeats calibration until it slows; a
// slower one cancels in B - (A + A')/2. Either way r, k and every update must come out as
// without the drift, and the flag within the reset-to-lock limit.
void drifting_start_case(const std::string& c, double mhz, double from, double per_us) {
  Case k(format("cold start, supply %.3f to 1 at %.2f%%/us,", from, 100 * per_us), c, mhz);
  Loop& loop = k.loop;
  loop.set_supply_scale(from);
  loop.ramp_supply_scale(per_us, 1.0);

  int cal_from = -1, cal_to = -1, steps = 0;
  double scale = 1.0;
  Codes cal_codes;
  k.on_update = [&](const Update& u) {
    if (u.state == kCalibrate && u.after.coarse(0) != u.before.coarse(0) && u.before.coarse(0) == u.before.coarse(1)) {
      ++steps;
      cal_from = u.before.coarse(0);
      cal_to = u.after.coarse(0);
      cal_codes = u.before;
    }
    if (u.state_before == kCalibrate && u.state == kTrack) scale = loop.supply_scale();
  };
  if (!k.start()) return;
  k.on_update = nullptr;
  check_calibration(k, cal_from, cal_to, cal_codes, loop.outputs(), scale);
  loop.run_until([&] { return loop.supply_scale() == 1.0; }, 20 * kUs);
  k.check_lock_point(2 * kUs);
  k.check_steps();
  k.note(format("%d calibration rounds, r %.2f", steps, loop.read(kRatio) / 4.0));
}

// DR14: reference stop and return in lock, at the same period or another; the logic searches again
void reference_stop_case(const std::string& c, double mhz, double return_mhz) {
  Case k(format("reference stop, return at %.0f MHz", return_mhz), c, mhz);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);

  bool fell = false;
  loop.on_ref_ok = [&](double t, bool ok) {
    if (!ok) {
      fell = true;
      if (loop.locked()) k.fail("flag at the stop", t, "lock flag still up when ref_ok fell");
    }
  };
  loop.stop_reference();
  loop.run_for(0.2 * kUs);
  Codes held = loop.outputs();
  uint16_t status = loop.read(kStatus);
  k.expect(fell && !loop.ref_ok(), "ref_ok", "ref_ok did not fall");
  k.expect(status >> 14 & 1, "stop bit", format("STATUS 0x%04x with the reference stopped", status));
  k.expect(!loop.locked(), "flag at the stop", "lock flag up with the reference stopped");
  loop.run_for(2 * kUs);
  k.expect(loop.outputs() == held, "codes held", format("codes moved from %s to %s", held.text().c_str(),
                                                         loop.outputs().text().c_str()));

  bool searched = false;
  k.on_update = [&](const Update& u) { searched |= u.state == kSearch; };
  loop.set_period(period_of(return_mhz));
  loop.start_reference();
  loop.run_for(0.2 * kUs);
  k.expect(!(loop.read(kStatus) >> 14 & 1), "stop bit", "STATUS[14] still set after the return");
  if (!k.relock("the return")) return;
  k.expect(searched, "search after the return", "the logic did not search again");
  k.expect((loop.read(kOffset) & 0x1f) == held.offset, "offset held", "offset code changed over the return");
  loop.run_for(kUs);
  k.check_lock_point(2 * kUs);
}

// RV13: a stop right after the codes moved, in each state, and a return with the divider at each
// count. The window checks of every case catch a stale decision or a second update in a window.
void stop_return_case(const std::string& c, double mhz, int state, int count) {
  Case k(format("stop in state %d, divider back at %d,", state, count), c, mhz);
  Loop& loop = k.loop;
  if (state == kRamp) {
    if (!k.start()) return;
    loop.run_for(kUs);
    Preset p = make_preset(loop, 0.0);
    p.codes = loop.outputs();
    for (int s = 0; s < kSegments; ++s) {
      p.codes.therm[s] = thermometer(std::min(p.codes.coarse(s) + 2, kCoarseTop));
      p.code[s] = code_register(p.codes, s);
    }
    write_preset(loop, p);
  } else {
    release_reset(loop);
  }

  bool moved = false;
  k.on_update = [&](const Update& u) { moved = u.state == state && u.state_before == state && !same_line(u.after, u.before); };
  bool reached = loop.run_until([&] { return moved; }, 15 * kUs);
  k.expect(reached, "case state", format("no move of the codes in state %d", state));
  if (!reached) return;
  loop.stop_reference();
  loop.run_for(kUs);
  k.expect(!loop.locked(), "flag at the stop", "lock flag up with the reference stopped");

  bool searched = false;
  k.on_update = [&](const Update& u) { searched |= u.state == kSearch; };
  loop.start_reference(count);
  if (!k.relock("the return", 15 * kUs)) return;
  k.expect(searched, "search after the return", "the logic did not search again");
  loop.run_for(kUs);
  k.check_lock_point(2 * kUs);
}

// A period that ramps beyond the top of the line: tracking follows it to the highest codes, which
// saturate there and send the logic to the search, and the search runs off the top. The flag may
// fall on the way on a one-sided run, which does not search.
// The period ramps to a tenth beyond the line at its highest code, so beyond its reach whatever
// the table. On the drawn segment's ff table the top band ends near 4.1 ns (265 MHz), where an
// update comes every 30 ns.
void saturation_case(double ramp_ps_per_us) {
  Case k(format("saturation at the top, %.0f ps/us", ramp_ps_per_us), "ff", 450);
  if (!k.start()) return;
  Loop& loop = k.loop;
  const double beyond_ps = 1.1 * kSegments * corner("ff").segment(kCoarseTop, kFineCodes - 1);
  const Codes top = deal({kCoarseTop, kCoarseTop, kCoarseTop, kCoarseTop}, kSegments * (kFineCodes - 1), 0);
  bool searched = false, rose_in_search = false;
  double short_of_top = NAN;
  k.on_update = [&](const Update& u) {
    if (u.state == kSearch && !searched) short_of_top = loop.line_ps(top) - loop.line_ps(u.before);
    searched |= u.state == kSearch;
  };
  k.on_locked = [&](double, bool locked) { rose_in_search |= locked && searched; };
  loop.ramp_period(ramp_ps_per_us, beyond_ps);
  loop.run_until([&] { return loop.state() == kFail; }, (beyond_ps - period_of(450)) / ramp_ps_per_us * kUs + 10 * kUs);
  loop.run_for(2 * kUs);
  uint16_t status = loop.read(kStatus);
  k.expect(searched && short_of_top == 0.0, "search from the top",
           format("the search began %.1f ps short of the top", short_of_top), short_of_top);
  k.expect(searched && (status & 0xf) == kFail && (status >> 10 & 7) == 1, "search runs off the top",
           format("searched %d, STATUS 0x%04x", searched, status));
  k.expect(!rose_in_search && !loop.locked(), "flag low out of range", "lock flag up again beyond the line's reach");
}

// A step of some percent moves the lock point by tens of updates, which tracking follows: the flag
// may fall on the one-sided run, the logic must not search, and the flag must be up again within
// the reset-to-lock limit.
void period_step_case(const std::string& c, double to_mhz) {
  Case k("period step", c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  double step_at = -1.0, fell_at = -1.0, rose_at = -1.0;
  bool searched = false;
  k.on_locked = [&](double t, bool locked) {
    if (step_at < 0.0) return;
    if (!locked && fell_at < 0.0) fell_at = t;
    if (locked && fell_at >= 0.0 && rose_at < 0.0) rose_at = t;
  };
  k.on_update = [&](const Update& u) { searched |= step_at >= 0.0 && u.state == kSearch; };
  loop.set_period(period_of(to_mhz));
  step_at = loop.now();
  loop.run_until([&] { return fell_at >= 0.0 ? rose_at >= 0.0 : loop.now() - step_at > 2 * kUs; }, kLockLimitPs);
  k.expect(loop.locked(), "relock", format("lock flag low 10 us after the step to %.0f MHz", to_mhz));
  k.expect(!searched, "no search after the step", "the logic searched again after the step");
  if (fell_at >= 0.0)
    k.note(format("flag fell %.2f us after the step, up %.2f us after it", (fell_at - step_at) * 1e-6,
                  rose_at < 0.0 ? NAN : (rose_at - step_at) * 1e-6));
  else
    k.note("flag stayed up");
  k.check_lock_point(2 * kUs);
}

void reset_in_lock_case(const std::string& c) {
  Case k("reset in lock", c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  loop.set_reset(true);
  k.expect(!loop.locked(), "flag at reset", "lock flag up with rst_n low");
  loop.run_for(0.2 * kUs);
  k.expect(loop.outputs() == Codes{}, "codes at reset", "codes " + loop.outputs().text());
  loop.set_reset(false);
  if (k.relock("reset")) k.check_lock_point(2 * kUs);
}

// PRESET: register values as written, a ramp of one coarse step an update, then tracking
void preset_case(const std::string& c, double offset_ps, int coarse_shift) {
  Case k(coarse_shift ? format("preset %+d coarse", coarse_shift) : format("preset %+.0f ps", offset_ps), c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  Preset p = make_preset(loop, offset_ps);
  p.ratio = static_cast<uint16_t>(p.ratio + 4);   // a value calibration did not give, to see it taken
  if (coarse_shift) {
    p.codes = loop.outputs();
    for (int s = 0; s < kSegments; ++s) {
      p.codes.therm[s] = thermometer(std::clamp(p.codes.coarse(s) + coarse_shift, 0, kCoarseTop));
      p.code[s] = code_register(p.codes, s);
    }
  }

  write_preset(loop, p);
  bool ramped = false, cleared = false;
  k.on_update = [&](const Update& u) {
    ramped |= u.state == kRamp;
    if (u.state == kRamp || u.state_before == kRamp) cleared |= !u.locked;
  };
  loop.run_until([&] { return !loop.writes_pending(); }, kUs);
  bool tracking = loop.run_until([&] { return loop.state() == kTrack; }, 2 * kUs);
  k.expect(ramped && tracking, "preset ramp", format("RAMP seen %d, TRACK reached %d", ramped, tracking));
  k.expect(cleared, "lock cleared by the preset", "lock flag stayed up through the preset");
  k.expect(loop.outputs().coarse(0) == p.codes.coarse(0) && loop.outputs().coarse(3) == p.codes.coarse(3),
           "preset codes", "codes " + loop.outputs().text() + " against " + p.codes.text());
  k.expect(loop.read(kRatio) == p.ratio && loop.read(kFineStep) == p.fine_step && loop.read(kStepK) == p.step_k &&
               (loop.read(kOffset) & 0x1f) == p.offset,
           "preset registers",
           format("R %d/%d FINE_STEP %d/%d K %d/%d", loop.read(kRatio), p.ratio, loop.read(kFineStep), p.fine_step,
                  loop.read(kStepK), p.step_k));
  k.note(format("preset line %.2f T", loop.line_ps(p.codes) / loop.period()));
  if (k.relock("the preset")) k.check_lock_point(2 * kUs);
}

// RV23: manual codes two coarse steps above lock, and the exit from manual there; at ss the line
// is then past the late window, where tracking would walk it to two periods
void manual_exit_case(const std::string& c, int coarse_shift) {
  Case k(format("manual exit %+d coarse", coarse_shift), c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  uint16_t control = loop.read(kControl);
  Codes away = loop.outputs();
  for (int s = 0; s < kSegments; ++s) away.therm[s] = thermometer(std::clamp(away.coarse(s) + coarse_shift, 0, kCoarseTop));
  for (int s = 0; s < kSegments; ++s) loop.write(kCode0 + s, code_register(away, s));
  loop.write(kControl, control | 2);
  loop.run_for(2 * kUs);
  k.expect(same_line(loop.outputs(), away), "manual codes", "codes " + loop.outputs().text() + " against " + away.text());
  k.note(format("manual line %.2f T", loop.line_ps(loop.outputs()) / loop.period()));
  loop.write(kControl, control);
  if (k.relock("manual mode")) k.check_lock_point(2 * kUs);
}

// manual codes far from lock and back: ramps of one coarse step an update, codes held, then tracking
void manual_case(const std::string& c) {
  Case k("manual codes", c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  uint16_t control = loop.read(kControl);
  Codes lock = loop.outputs();
  Codes far = lock;
  for (int s = 0; s < kSegments; ++s) far.therm[s] = thermometer(std::min(far.coarse(s) + 6, kCoarseTop));

  for (const Codes* target : {&far, &lock}) {
    for (int s = 0; s < kSegments; ++s) loop.write(kCode0 + s, code_register(*target, s));
    loop.write(kControl, control | 2);
    loop.run_for(2 * kUs);
    k.expect(loop.outputs().therm == target->therm && loop.outputs().fine == target->fine, "manual codes",
             "codes " + loop.outputs().text() + " against " + target->text());
    k.expect(!loop.locked(), "flag in manual", "lock flag up in manual");
    Codes held = loop.outputs();
    loop.run_for(kUs);
    k.expect(loop.outputs() == held, "manual holds", "codes moved in manual");
  }
  loop.write(kControl, control);
  k.relock("manual mode");
}

// RV32: where the main detector reads the lowest codes, from the tap's rise to the sampling
// instant against the tap's high time (half a period plus four segments' falling-edge stretch), and
// how far that lies from either edge of the high time
struct BottomReading {
  bool late = false;
  double margin_ps = 0.0;
};

BottomReading bottom_reading(const Loop& loop, int offset) {
  const Corner& table = loop.corner();
  Codes low = deal({0, 0, 0, 0}, 0, offset);
  double period = loop.period();
  double since = std::fmod(-loop.tap_error_ps(low), period);
  if (since < 0.0) since += period;
  double high = 0.5 * period + loop.supply_scale() * kSegments * (table.segment_fall(0, 0) - table.segment(0, 0));
  BottomReading reading;
  reading.late = since >= high;
  reading.margin_ps = std::min({std::fabs(since - high), since, period - since});
  return reading;
}

// the reference that the lowest line no longer reaches, to the next 10 MHz
double first_above(const std::string& c) {
  double lowest = 0.0;
  for (int s = 0; s < kSegments; ++s) lowest += corner(c).segment(0, 0);
  return 10.0 * std::ceil(1e5 / lowest);
}

constexpr double kReachPs = 1818.0;         // REF_PS under which the lowest codes must read early
constexpr double kAmbiguousPs = 25.0;       // the offset DAC's travel while the search starts
constexpr int kFirstOffset = 16;            // the offset code of the search's first decision

// Ends locked at one period, or in FAIL with the out-of-range cause and the flag low. Where
// REF_PS is short of the line's reach and the lowest codes read late by more than the offset's
// travel, the search itself must stop there, before any calibration.
void expect_one_period_or_out_of_range(Case& k, bool calibrated) {
  Loop& loop = k.loop;
  uint16_t status = loop.read(kStatus);
  int state = status & 0xf, cause = status >> 10 & 7;
  bool at_one = std::fabs(loop.line_now_ps() - loop.period()) <= kEstimateShare * loop.period();
  k.expect((loop.locked() && at_one) || (state == kFail && cause == kCauseOutOfRange && !loop.locked()),
           "one period or out of range", format("STATUS 0x%04x, flag %d, line %.2f T", status, loop.locked(),
                                                loop.line_now_ps() / loop.period()));
  BottomReading bottom = bottom_reading(loop, kFirstOffset);
  if (loop.read(kRefPs) < kReachPs && bottom.late && bottom.margin_ps > kAmbiguousPs)
    k.expect(!calibrated, "search stops at the bottom", "the lowest codes read late, yet calibration ran");
  k.note(format("STATUS 0x%04x, lowest codes read %s by %.0f ps%s", status, bottom.late ? "late" : "early",
                bottom.margin_ps, calibrated ? ", calibrated" : ""));
}

// RV32: a cold start with the reference above the line's range
void above_range_case(const std::string& c, double mhz) {
  Case k("cold start above the range", c, mhz);
  Loop& loop = k.loop;
  bool calibrated = false;
  k.on_update = [&](const Update& u) { calibrated |= u.state == kCalibrate; };
  k.release();
  loop.run_until([&] { return loop.state() == kFail; }, 20 * kUs);
  loop.run_for(2 * kUs);
  expect_one_period_or_out_of_range(k, calibrated);
}

// RV32: a supply drift that slows the line past the slow corner and back, in lock
void slow_drift_case(const std::string& c, double mhz) {
  constexpr double kSlowest = 1.27;
  constexpr double kPerUs = 0.01;
  Case k("supply drift past the slow corner and back", c, mhz);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  bool calibrated = false;
  k.on_update = [&](const Update& u) { calibrated |= u.state == kCalibrate; };
  for (double target : {kSlowest, 1.0}) {
    loop.ramp_supply_scale(kPerUs, target);
    loop.run_until([&] { return loop.supply_scale() == target; }, 40 * kUs);
    loop.run_for(2 * kUs);
  }
  loop.run_until([&] { return loop.state() == kFail || loop.locked(); }, 10 * kUs);
  loop.run_for(2 * kUs);
  // the calibration of a new search may run, since the slowed line's lowest codes can read early
  expect_one_period_or_out_of_range(k, false);
  if (loop.locked()) k.check_lock_point(2 * kUs);
}

// the codes with one coarse code shared by the four segments, or one segment a step above it, and
// the F that bring the line nearest target_ps
Codes codes_near(const Loop& loop, double target_ps, int offset) {
  Codes best;
  double error = INFINITY;
  for (int c = 0; c <= kCoarseTop; ++c)
    for (int raised = 0; raised <= kSegments; ++raised) {
      std::array<int, kSegments> coarse{};
      for (int s = 0; s < kSegments; ++s) coarse[s] = std::min(c + (s < raised ? 1 : 0), kCoarseTop);
      for (int f = 0; f <= kSegments * (kFineCodes - 1); ++f) {
        Codes codes = deal(coarse, f, offset);
        double e = std::fabs(loop.line_ps(codes) - target_ps);
        if (e < error) {
          error = e;
          best = codes;
        }
      }
    }
  return best;
}

// RV32: a preset of the calibrated registers with the line near two periods; tracking would walk it
// to two periods, so the logic must search again
void preset_far_case(const std::string& c, double share) {
  Case k(format("preset at %.2f T", share), c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  Preset p = make_preset(loop, 0.0);
  p.codes = codes_near(loop, share * loop.period(), p.offset);
  for (int s = 0; s < kSegments; ++s) p.code[s] = code_register(p.codes, s);
  bool searched = false;
  k.on_update = [&](const Update& u) { searched |= u.state == kSearch; };
  write_preset(loop, p);
  k.note(format("preset line %.2f T", loop.line_ps(p.codes) / loop.period()));
  loop.run_until([&] { return !loop.writes_pending(); }, kUs);
  loop.run_for(0.2 * kUs);
  if (!k.relock("the preset", 15 * kUs)) return;
  k.expect(searched, "search after the preset", "the logic tracked from the preset without searching");
  k.check_lock_point(2 * kUs);
}

// RV32: manual codes with the line near two periods, then the exit from manual
void manual_far_case(const std::string& c, double share) {
  Case k(format("manual exit at %.2f T", share), c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  uint16_t control = loop.read(kControl);
  Codes away = codes_near(loop, share * loop.period(), loop.outputs().offset);
  for (int s = 0; s < kSegments; ++s) loop.write(kCode0 + s, code_register(away, s));
  loop.write(kControl, control | 2);
  loop.run_for(3 * kUs);
  k.expect(same_line(loop.outputs(), away), "manual codes", "codes " + loop.outputs().text() + " against " + away.text());
  k.note(format("manual line %.2f T", loop.line_ps(loop.outputs()) / loop.period()));
  bool searched = false;
  k.on_update = [&](const Update& u) { searched |= u.state == kSearch; };
  loop.write(kControl, control);
  loop.run_until([&] { return !loop.writes_pending(); }, kUs);
  if (!k.relock("manual mode", 15 * kUs)) return;
  k.expect(searched, "search after the exit", "the logic tracked from the manual codes without searching");
  k.check_lock_point(2 * kUs);
}

// RV32: out of range, then the reference stops and returns in the band, with REF_PS written
void return_after_out_of_range_case(const std::string& c) {
  double above = first_above(c) + 50.0;
  Case k(format("return to 500 MHz after FAIL at %.0f MHz,", above), c, above);
  Loop& loop = k.loop;
  k.release();
  loop.run_until([&] { return loop.state() == kFail; }, 20 * kUs);
  uint16_t status = loop.read(kStatus);
  k.expect((status & 0xf) == kFail && (status >> 10 & 7) == kCauseOutOfRange, "out of range first",
           format("STATUS 0x%04x", status));
  loop.stop_reference();
  loop.run_for(kUs);
  loop.set_period(period_of(500));
  loop.start_reference();
  loop.write(kRefPs, static_cast<uint16_t>(std::lround(loop.period())));
  if (!k.relock("the return", 15 * kUs)) return;
  k.expect(!(loop.read(kStatus) >> 9 & 1), "failure cleared", format("STATUS 0x%04x in lock", loop.read(kStatus)));
  k.check_lock_point(2 * kUs);
  k.check_steps();
}

// RV33: N written in tracking; the count fires at N or more either way, so no one-sided run of
// decisions outlasts the larger N by more than one, and the flag stays up
void threshold_write_case(const std::string& c, int from, int to) {
  Case k(format("N written from %d to %d", from, to), c, 500);
  Loop& loop = k.loop;
  k.release();
  uint16_t control = loop.read(kControl);
  auto with_n = [&](int n) { return static_cast<uint16_t>((control & ~(7 << 10)) | n << 10); };
  loop.write(kControl, with_n(from));
  bool locked = loop.run_until([&] { return loop.locked(); }, kLockLimitPs);
  k.expect(locked, "lock", format("no lock flag within 10 us with N %d", from));
  if (!locked) return;
  loop.run_for(kUs);

  int run = 0, longest = 0, falls = 0;
  bool last = false;
  k.on_update = [&](const Update& u) {
    if (u.state_before != kTrack || u.state != kTrack) return;
    run = (run && u.decision == last) ? run + 1 : 1;
    last = u.decision;
    longest = std::max(longest, run);
  };
  k.on_locked = [&](double, bool up) { falls += !up; };
  loop.run_for(kUs);
  loop.write(kControl, with_n(to));
  loop.run_for(4 * kUs);
  int bound = std::max(from, to) + 1;
  k.expect(longest <= bound, "one-sided run", format("a run of %d decisions against %d", longest, bound), longest);
  k.expect(falls == 0 && loop.locked(), "flag stays up", format("the flag fell %d times", falls));
  k.check_steps();
  k.note(format("longest run %d, N reads %d", longest, loop.read(kControl) >> 10 & 7));
}

// the k that a cold start with REF_PS written gives, as the reference for a rerun
int written_k(const std::string& c, double mhz) {
  Loop loop(corner(c), period_of(mhz));
  ColdStart run = cold_start(loop, kLockLimitPs);
  return run.locked ? loop.read(kStepK) : -1;
}

// RV34: REF_PS left at its reset through the cold start, then written in lock, which reruns the
// arithmetic on the calibration's counts; every update stays in band throughout
void ref_ps_reset_case(const std::string& c, double mhz) {
  Case k("REF_PS at its reset, written in lock,", c, mhz);
  if (!k.start(false)) return;
  Loop& loop = k.loop;
  loop.run_for(2 * kUs);
  int before = loop.read(kStepK);
  uint16_t step_before = loop.read(kFineStep);
  loop.write(kRefPs, static_cast<uint16_t>(std::lround(loop.period())));
  loop.run_for(2 * kUs);
  int after = loop.read(kStepK), expected = written_k(c, mhz);
  k.expect(after == expected, "k after the write", format("k %d, %d with REF_PS written at the start", after, expected),
           after);
  k.expect(!(loop.read(kStatus) >> 15 & 1), "stale bit", format("STATUS 0x%04x", loop.read(kStatus)));
  k.check_lock_point(2 * kUs);
  k.check_steps();
  k.note(format("k %d then %d, FINE_STEP %.3f then %.3f ps", before, after, step_before / 256.0,
                loop.read(kFineStep) / 256.0));
}

// RV34: a reference step in lock, with REF_PS written after it or left; tracking follows it
void ref_step_case(const std::string& c, double to_mhz, bool write) {
  Case k(format("reference step to %.0f MHz, REF_PS %s,", to_mhz, write ? "written" : "left"), c, 500);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  bool searched = false;
  k.on_update = [&](const Update& u) { searched |= u.state == kSearch; };
  loop.set_period(period_of(to_mhz));
  if (write) loop.write(kRefPs, static_cast<uint16_t>(std::lround(loop.period())));
  loop.run_for(4 * kUs);
  k.relock("the step");
  k.expect(!searched, "no search after the step", "the logic searched again after the step");
  k.check_lock_point(2 * kUs);
  k.check_steps();
  k.note(format("k %d", loop.read(kStepK)));
}

// RV34: a stop at 550 MHz and a return at 450 MHz with REF_PS left: the fine step derived from it
// is 18% off the last one, so the logic keeps the last, k stays, and STATUS[15] says REF_PS is stale
void stale_return_case(const std::string& c) {
  Case k("return at 450 MHz with REF_PS left,", c, 550);
  if (!k.start()) return;
  Loop& loop = k.loop;
  loop.run_for(kUs);
  int step_k = loop.read(kStepK);
  uint16_t fine_step = loop.read(kFineStep);
  loop.stop_reference();
  loop.run_for(kUs);
  loop.set_period(period_of(450));
  loop.start_reference();
  if (!k.relock("the return", 15 * kUs)) return;
  uint16_t status = loop.read(kStatus);
  k.expect(status >> 15 & 1, "stale bit", format("STATUS 0x%04x", status));
  k.expect(loop.read(kStepK) == step_k && loop.read(kFineStep) == fine_step, "step kept",
           format("k %d to %d, FINE_STEP %d to %d", step_k, loop.read(kStepK), fine_step, loop.read(kFineStep)));
  k.check_lock_point(2 * kUs);
  k.check_steps();
}

// register reset values and stored forms
void registers_case() {
  Case k("registers", "tt", 470);
  Loop& loop = k.loop;
  release_reset(loop);
  loop.run_for(0.1 * kUs);
  uint16_t control = loop.read(kControl);
  k.expect((control >> 10 & 7) == 4, "threshold reset", format("CONTROL 0x%04x, N %d", control, control >> 10 & 7));
  k.expect(control & 1, "enable reset", format("CONTROL 0x%04x", control));
  k.expect(loop.read(kRefPs) == 2128, "REF_PS written", format("REF_PS %d", loop.read(kRefPs)));
  int lowest = loop.read(kLowest);
  k.expect(lowest == kLowestReset, "LOWEST reset", format("LOWEST %d against %d", lowest, kLowestReset), lowest);
  loop.write(kStepK, 0);
  loop.run_for(0.1 * kUs);
  k.expect(loop.read(kStepK) == 1, "K of 0", format("K reads %d after writing 0", loop.read(kStepK)));

  // a coarse target above the top is stored as the top
  loop.write(kCode0 + 2, 0x2a0f);
  loop.run_for(0.1 * kUs);
  uint16_t control_now = loop.read(kControl);
  loop.write(kControl, control_now | 2);
  loop.run_for(kUs);
  k.expect(loop.outputs().coarse(2) == kCoarseTop && loop.outputs().fine[2] == 0x2a, "coarse target clamp",
           "codes " + loop.outputs().text());
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: logic_bench CASES_FOLDER PENDING\n");
    return 2;
  }
  cases_folder = argv[1];
  try {
    read_listed(argv[2]);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "logic_bench: %s\n", e.what());
    return 2;
  }
  Loop::randomize_initial_state(kSeed);

  const char* tables[] = {"tt", "ss", "ff", "ss_cold"};
  try {
    for (const char* c : tables) corner(c);
    for (const char* t : {"no_calibration", "ratio_out_of_range", "short_line", "two_periods", "offset_range"}) corner(t);
  } catch (const InputError& e) {
    std::fprintf(stderr, "logic_bench: %s\n", e.what());
    return 2;
  }
  // RV12: the ss table with every fall behind its rise by 100 ps (4 delta of 400 ps), and by 162 ps,
  // which leaves a late window of T/2 - 648 ps, about 260 ps at 550 MHz, the review's figure at ss
  // and -40 C. A line held 400 ps past one period, as a stop at 450 MHz and a return at 550 MHz
  // leave it, reads early in the narrower one.
  for (auto [name, delta] : {std::pair<const char*, double>{"ss_delta_400", kWideDeltaPs}, {"ss_delta_648", kNarrowDeltaPs}}) {
    Corner wide = corner("ss");
    wide.name = name;
    for (int c = 0; c < kCoarseCodes; ++c)
      for (int f = 0; f < kFineCodes; ++f) wide.segment_fall_ps[c][f] = wide.segment_ps[c][f] + delta;
    corners.emplace(wide.name, wide);
  }

  const char* all[] = {"tt", "ss", "ff"};
  for (const char* c : tables)
    for (int mhz = 450; mhz <= 550; mhz += 10) cold_start_case(c, mhz);
  cold_start_case("ss_delta_400", 550);
  for (int mhz = 450; mhz <= 550; mhz += 10) cold_start_case("ss_delta_648", mhz);
  step_up_calibration_case("ss", 550);
  step_up_calibration_case("ss_delta_400", 550);
  step_up_calibration_case("ss_delta_648", 550);
  calibration_failure_case("no_calibration", 550, kCauseNoFit);
  calibration_failure_case("ratio_out_of_range", 500, 3);
  calibration_failure_case("short_line", 450, kCauseRanOff);
  for (double mhz : {450.0, 550.0}) two_periods_case("two_periods", mhz);
  two_periods_case("ss_delta_648", 530);
  offset_range_case();
  for (const char* c : all)
    for (double mhz : {450.0, 500.0, 550.0}) ripple_case(c, mhz);
  for (const char* c : all) band_crossing_case(c);
  // at ss and 125 C the band lies inside coarse 0, so the -40 C table carries ss's exchanges
  band_crossing_case("ss_cold");
  for (const char* c : tables) {
    slew_drift_case(c, 500);
    for (int band = 0; band < kCoarseTop; ++band) band_end_case(c, band);
    for (double sign : {-1.0, 1.0}) {
      drifting_start_case(c, 500, 1.0 - sign * kSettlingSpan, kSettlingPerUs);
      drifting_start_case(c, 500, 1.0 - sign * kSlowSpan, kSlowPerUs);
    }
  }
  for (const char* c : all) {
    reference_stop_case(c, 500, 500);
    reference_stop_case(c, 500, 470);
  }
  for (const char* c : tables) reference_stop_case(c, 450, 550);
  reference_stop_case("ss_delta_400", 450, 550);
  reference_stop_case("ss_delta_648", 450, 550);
  for (auto [c, mhz] : {std::pair<const char*, double>{"tt", 500}, {"ss", 550}, {"ff", 500}})
    for (int state : {kSearch, kAcquire, kCalibrate, kTrack, kRamp})
      for (int count = 0; count < 8; ++count) stop_return_case(c, mhz, state, count);
  saturation_case(50.0);
  saturation_case(20.0);
  for (const char* c : all) {
    period_step_case(c, 480);
    period_step_case(c, 520);
  }
  for (const char* c : all) reset_in_lock_case(c);
  for (const char* c : all) {
    preset_case(c, -100, 0);
    preset_case(c, 0, 2);
  }
  for (const char* c : all) manual_case(c);
  manual_exit_case("ss", 2);
  registers_case();

  // RV32 to RV34
  for (const char* c : tables) {
    for (double mhz = first_above(c); mhz <= 1000.0 || mhz == first_above(c); mhz += 50.0) above_range_case(c, mhz);
    slow_drift_case(c, 471.3);
    for (double share : {1.9, 1.95}) {
      preset_far_case(c, share);
      manual_far_case(c, share);
    }
    return_after_out_of_range_case(c);
    for (auto [from, to] : {std::pair<int, int>{4, 2}, {2, 4}, {4, 1}, {1, 7}}) threshold_write_case(c, from, to);
    for (double mhz : {450.0, 550.0}) ref_ps_reset_case(c, mhz);
    for (double to : {460.0, 540.0})
      for (bool write : {false, true}) ref_step_case(c, to, write);
    stale_return_case(c);
  }
  calibration_failure_case("short_line", 560, kCauseOutOfRange);

  for (const auto& [key, row] : listed)
    if (!row.seen) {
      ++failures;
      std::printf("FAIL listed miss \"%s\" %s passes: its logic_miss row in signoff/pending must go\n",
                  key.first.c_str(), key.second.c_str());
    }
  std::printf("listed misses: %d of the design, %d whose premise the table does not hold (signoff/pending)\n",
              listed_misses, listed_premises);
  std::printf("failures = %d\n", failures);
  return 0;
}
