// yqs_model: cold starts, update step, lock time and recovery of the loop at one corner
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "corner.hpp"
#include "loop.hpp"
#include "runs.hpp"

using namespace yqs;

namespace {

constexpr double kLockLimitPs = 30e6;
constexpr double kSettlePs = 2e6;
constexpr double kRampPsPerUs = 50.0;
constexpr double kRecoverRunPs = 10e6;
constexpr size_t kRecoverHoldEdges = 64;   // 8 updates of clk_logic
constexpr double kBandLowMhz = 450.0;
constexpr double kBandHighMhz = 550.0;
constexpr int kLockPoints = 11;
constexpr double kRippleHz = 10e6;
constexpr double kRippleSettlePs = 1e6;     // ten ripple periods
constexpr double kRippleWindowPs = 2e6;     // twenty
constexpr double kTraceLockedPs = 4e6;      // locked stretch of the logic trace

double period_of(double mhz) { return 1e6 / mhz; }

struct Options {
  std::string input;
  enum { kFigures, kPreset, kRecover, kRipple, kTrace } mode = kFigures;
  double period_ps = NAN;
  double offset_ps = NAN;
  double ripple_ps = NAN;
  std::string trace;
};

[[noreturn]] void usage(const std::string& why) {
  std::fprintf(stderr, "yqs_model: %s\n", why.c_str());
  std::fprintf(stderr, "usage: yqs_model INPUT [--preset|--recover --period-ps P --offset-ps O]\n"
                       "       yqs_model INPUT --ripple-ps A --period-ps P\n"
                       "       yqs_model INPUT --trace FILE --period-ps P\n");
  std::exit(2);
}

double number_option(int& i, int argc, char** argv) {
  if (i + 1 >= argc) usage(std::string(argv[i]) + " needs a value");
  char* end = nullptr;
  double v = std::strtod(argv[++i], &end);
  if (end == argv[i] || *end != '\0' || !std::isfinite(v)) usage(std::string("'") + argv[i] + "' is not a number");
  return v;
}

Options parse(int argc, char** argv) {
  Options o;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--preset") o.mode = Options::kPreset;
    else if (a == "--recover") o.mode = Options::kRecover;
    else if (a == "--period-ps") o.period_ps = number_option(i, argc, argv);
    else if (a == "--offset-ps") o.offset_ps = number_option(i, argc, argv);
    else if (a == "--ripple-ps") {
      o.mode = Options::kRipple;
      o.ripple_ps = number_option(i, argc, argv);
    } else if (a == "--trace") {
      if (i + 1 >= argc) usage("--trace needs a file");
      o.mode = Options::kTrace;
      o.trace = argv[++i];
    }
    else if (a.rfind("--", 0) == 0) usage("unknown option " + a);
    else if (o.input.empty()) o.input = a;
    else usage("more than one input file");
  }
  if (o.input.empty()) usage("no input file");
  if (o.mode == Options::kPreset || o.mode == Options::kRecover) {
    if (std::isnan(o.period_ps) || std::isnan(o.offset_ps)) usage("--preset and --recover need --period-ps and --offset-ps");
  }
  if (o.mode != Options::kFigures) {
    if (std::isnan(o.period_ps)) usage("--period-ps is needed");
    if (o.period_ps < 1000.0 || o.period_ps > 5000.0) usage("--period-ps out of 1000 to 5000");
  }
  if (o.mode == Options::kRipple && !(o.ripple_ps >= 0.0 && o.ripple_ps < 200.0)) usage("--ripple-ps out of 0 to 200");
  return o;
}

void print_calibration(Loop& loop) {
  std::printf("  calibrated: r %.2f, fine step %.3f ps, k %d, offset code %d, lowest %.2f coarse steps\n",
              loop.read(kRatio) / 4.0, loop.read(kFineStep) / 256.0, loop.read(kStepK), loop.read(kOffset) & 0x1f,
              loop.read(kLowest) / 16.0);
}

// cold start, tracking, then a slow ramp to the far end of the band
int figures(const Corner& corner) {
  std::vector<double> smallest, largest, lock_times, exchange_low, exchange_high;
  long exchanges = 0;
  bool failed = false;

  for (int i = 0; i < kLockPoints; ++i) {
    double mhz = kBandLowMhz + i * (kBandHighMhz - kBandLowMhz) / (kLockPoints - 1);
    Loop loop(corner, period_of(mhz));
    StepRecorder steps(loop);
    loop.on_update = [&](const Update& u) { steps.take(u); };

    ColdStart start = cold_start(loop, kLockLimitPs);
    if (!start.locked) {
      std::printf("run %.0f MHz: no lock flag within %.0f us, state %d, codes %s\n", mhz, kLockLimitPs * 1e-6,
                  loop.state(), loop.outputs().text().c_str());
      failed = true;
      continue;
    }
    std::printf("run %.0f MHz: lock flag %.3f us after reset, codes %s, line %.1f ps against %.1f ps\n", mhz,
                start.lock_time_ps * 1e-6, start.codes.text().c_str(), loop.line_ps(start.codes),
                loop.lock_line_ps(start.codes.offset));
    print_calibration(loop);
    if (i == 0 || 2 * i == kLockPoints - 1 || i == kLockPoints - 1) lock_times.push_back(start.lock_time_ps * 1e-6);

    loop.run_for(kSettlePs);
    double far_mhz = mhz - kBandLowMhz > kBandHighMhz - mhz ? kBandLowMhz : kBandHighMhz;
    loop.ramp_period(kRampPsPerUs, period_of(far_mhz));
    loop.run_until([&] { return !loop.ramping(); }, 40e6);
    loop.run_for(kSettlePs);

    if (steps.stats.updates == 0) {
      std::printf("  no update in tracking\n");
      failed = true;
      continue;
    }
    std::printf("  tracking and ramp to %.0f MHz: steps %+.2f to %+.2f ps over %ld updates", far_mhz,
                steps.stats.smallest, steps.stats.largest, steps.stats.updates);
    if (steps.exchanges.updates)
      std::printf(", exchange windows %+.2f to %+.2f ps over %ld", steps.exchanges.smallest, steps.exchanges.largest,
                  steps.exchanges.updates);
    std::printf("%s\n", loop.locked() ? "" : ", lock flag low at the end");
    smallest.push_back(steps.stats.smallest);
    largest.push_back(steps.stats.largest);
    if (steps.exchanges.updates) {
      exchange_low.push_back(steps.exchanges.smallest);
      exchange_high.push_back(steps.exchanges.largest);
    }
    exchanges += steps.exchanges.updates;
  }

  if (!smallest.empty()) {
    std::printf("update_step_ps = %.3f\n", smallest_of(smallest));
    std::printf("update_step_ps = %.3f\n", largest_of(largest));
  }
  if (lock_times.size() == 3) std::printf("lock_time_us = %.3f\n", largest_of(lock_times));

  // Whether a corner's ramps must cross an exchange is the model bench's to judge, over the
  // corner's inputs: at ss and 125 C the eight-tap segment's fine range holds the whole band at
  // coarse 0, so the ramps there make none, while the -40 C input's do.
  std::printf("exchanges = %ld\n", exchanges);
  if (exchanges == 0) {
    std::printf("no ramp crossed an exchange\n");
  } else {
    std::printf("exchange_step_ps = %.3f\n", smallest_of(exchange_low));
    std::printf("exchange_step_ps = %.3f\n", largest_of(exchange_high));
  }
  return failed ? 1 : 0;
}

bool calibrated_preset(const Corner& corner, const Options& o, Preset& preset) {
  Loop loop(corner, o.period_ps);
  ColdStart start = cold_start(loop, kLockLimitPs);
  if (!start.locked) {
    std::fprintf(stderr, "yqs_model: no lock flag within %.0f us at %.1f ps\n", kLockLimitPs * 1e-6, o.period_ps);
    return false;
  }
  loop.run_for(kSettlePs);
  preset = make_preset(loop, o.offset_ps);
  std::printf("preset codes %s: line %.1f ps against %.1f ps asked for\n", preset.codes.text().c_str(),
              preset.line_ps, preset.target_ps);
  return true;
}

int preset(const Corner& corner, const Options& o) {
  Preset p;
  if (!calibrated_preset(corner, o, p)) return 1;
  std::printf("preset CONTROL = %u\n", p.control);
  std::printf("preset REF_PS = %u\n", p.ref_ps);
  std::printf("preset R = %u\n", p.ratio);
  std::printf("preset FINE_STEP = %u\n", p.fine_step);
  std::printf("preset K = %u\n", p.step_k);
  std::printf("preset OFFSET = %u\n", p.offset);
  for (int s = 0; s < kSegments; ++s) std::printf("preset CODE%d = %u\n", s, p.code[s]);
  return 0;
}

int recover(const Corner& corner, const Options& o) {
  Preset p;
  if (!calibrated_preset(corner, o, p)) return 1;

  Loop loop(corner, o.period_ps);
  std::vector<std::pair<double, double>> errors;
  double first_edge = -1.0;
  loop.on_tap = [&](long, double t, double error) { errors.emplace_back(t, error); };
  loop.on_trace = [&](const char* signal, double t, int) {
    if (first_edge < 0.0 && std::strcmp(signal, "ref") == 0) first_edge = t;
  };
  if (!preset_before_reference(loop, p)) {
    std::fprintf(stderr, "yqs_model: the preset did not reach tracking\n");
    return 1;
  }
  // The band is the largest correction of the settled run, centred on the settled mean error. A
  // two-level limit cycle then lies inside it wherever it sits against the flip point, while k times
  // a mean count can sit just under its early level.
  StepRecorder steps(loop);
  steps.enabled = false;
  loop.on_update = [&](const Update& u) { steps.take(u); };
  loop.run_for(kRecoverRunPs - kSettlePs);
  size_t settled_from = errors.size();
  steps.enabled = true;
  loop.run_for(kSettlePs);
  if (steps.stats.updates == 0 || errors.size() == settled_from) {
    std::fprintf(stderr, "yqs_model: no update or no tap edge in the settled run\n");
    return 1;
  }
  double center = 0.0;
  for (size_t i = settled_from; i < errors.size(); ++i) center += errors[i].second;
  center /= static_cast<double>(errors.size() - settled_from);
  double bound = steps.stats.largest;
  double at = recovery_ps(errors, center, bound, kRecoverHoldEdges);
  std::printf("first error %.1f ps, settled mean error %.2f ps, recovery band %.2f ps (k %u, largest "
              "correction settled)\n", errors.empty() ? NAN : errors.front().second, center, bound, p.step_k);
  if (at < 0.0 || first_edge < 0.0) {
    std::fprintf(stderr, "yqs_model: no recovery within %.0f us\n", kRecoverRunPs * 1e-6);
    return 1;
  }
  std::printf("recovery_ns = %.2f\n", (at - first_edge) * 1e-3);
  return 0;
}

// Tap error under line ripple in tracking: a quiet stretch, then the same length with the line's
// delay moved by a sine of the given peak. The logic's decision counter is at its lock setting.
int ripple(const Corner& corner, const Options& o) {
  Loop loop(corner, o.period_ps);
  ColdStart start = cold_start(loop, kLockLimitPs);
  if (!start.locked) {
    std::fprintf(stderr, "yqs_model: no lock flag within %.0f us at %.1f ps\n", kLockLimitPs * 1e-6, o.period_ps);
    return 1;
  }
  loop.run_for(kSettlePs);

  double low = INFINITY, high = -INFINITY;
  long edges = 0, updates = 0, unlocked = 0;
  loop.on_tap = [&](long, double, double error) {
    low = std::min(low, error);
    high = std::max(high, error);
    ++edges;
  };
  loop.on_update = [&](const Update& u) {
    if (!(u.after == u.before)) ++updates;
    if (!u.locked) ++unlocked;
  };
  loop.run_for(kRippleWindowPs);
  double quiet = high - low;
  long quiet_updates = updates;
  if (edges == 0) {
    std::fprintf(stderr, "yqs_model: no tap edge in the quiet stretch\n");
    return 1;
  }

  loop.set_ripple(o.ripple_ps, kRippleHz);
  loop.run_for(kRippleSettlePs);
  low = INFINITY;
  high = -INFINITY;
  edges = updates = unlocked = 0;
  loop.run_for(kRippleWindowPs);
  if (edges == 0) {
    std::fprintf(stderr, "yqs_model: no tap edge under ripple\n");
    return 1;
  }
  std::printf("quiet: tap error %.2f ps pp over %.1f us, %ld code changes\n", quiet, kRippleWindowPs * 1e-6,
              quiet_updates);
  std::printf("ripple %.2f ps peak at %.0f MHz: tap error %.2f ps pp over %.1f us, %ld code changes, "
              "lock flag low at %ld clocks\n", o.ripple_ps, kRippleHz * 1e-6, high - low, kRippleWindowPs * 1e-6,
              updates, unlocked);
  std::printf("quiet_pp_ps = %.3f\n", quiet);
  std::printf("ripple_pp_ps = %.3f\n", high - low);
  std::printf("ripple_code_changes = %ld\n", updates);
  std::printf("ripple_unlocked_clocks = %ld\n", unlocked);
  return 0;
}

// The logic's input pins at every rising clk_logic edge from reset, through lock and a locked
// stretch, for a gate-level replay. The first line of the locked stretch is marked.
int trace(const Corner& corner, const Options& o) {
  std::FILE* out = std::fopen(o.trace.c_str(), "w");
  if (!out) {
    std::fprintf(stderr, "yqs_model: cannot write %s\n", o.trace.c_str());
    return 2;
  }
  Loop loop(corner, o.period_ps);
  long cycles = 0;
  std::vector<LogicPins> pins;
  loop.on_clock = [&](const LogicPins& p) {
    pins.push_back(p);
    ++cycles;
  };
  ColdStart start = cold_start(loop, kLockLimitPs);
  if (!start.locked) {
    std::fclose(out);
    std::fprintf(stderr, "yqs_model: no lock flag within %.0f us at %.1f ps\n", kLockLimitPs * 1e-6, o.period_ps);
    return 1;
  }
  loop.run_for(kSettlePs);
  long locked_from = cycles;
  long unlocked = 0;
  loop.on_update = [&](const Update& u) { unlocked += !u.locked; };
  loop.run_for(kTraceLockedPs);

  std::fprintf(out, "# yqs_logic input pins at each rising clk edge, written by yqs_model --trace\n");
  std::fprintf(out, "# period_ps %.1f, lock flag at %.3f us\n", o.period_ps, start.lock_time_ps * 1e-6);
  std::fprintf(out, "# rst_n decision decision0 ref_ok reg_we reg_addr reg_wdata\n");
  std::fprintf(out, "# locked_from %ld\n", locked_from);
  for (const LogicPins& p : pins)
    std::fprintf(out, "%d %d %d %d %d %d %u\n", p.rst_n, p.decision, p.decision0, p.ref_ok, p.reg_we, p.reg_addr,
                 static_cast<unsigned>(p.reg_wdata));
  std::fclose(out);
  std::printf("trace: %ld clocks, locked from %ld, lock flag low at %ld of the last %ld\n", cycles, locked_from,
              unlocked, cycles - locked_from);
  return unlocked ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
  Options o = parse(argc, argv);
  Corner corner;
  try {
    corner = read_corner(o.input);
  } catch (const InputError& e) {
    std::fprintf(stderr, "yqs_model: %s\n", e.what());
    return 2;
  }
  switch (o.mode) {
    case Options::kPreset: return preset(corner, o);
    case Options::kRecover: return recover(corner, o);
    case Options::kRipple: return ripple(corner, o);
    case Options::kTrace: return trace(corner, o);
    default: return figures(corner);
  }
}
