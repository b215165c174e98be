// Short tests of the loop model: known answers on a straight-line table, detector sign, pulse
// width and calibration load, clocking sequence, figure picking and broken inputs
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "corner.hpp"
#include "loop.hpp"
#include "runs.hpp"

using namespace yqs;

namespace {

// Cases that fail and stay listed, printed as misses without failing the run.
const std::set<std::string> kListedMisses = {};

int failures = 0;
int misses = 0;
std::string cases;

void check(const std::string& name, bool ok, const std::string& detail = "") {
  bool listed = kListedMisses.count(name) > 0;
  if (ok) {
    std::printf("ok   %s%s%s\n", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
    return;
  }
  std::printf("%s %s%s%s\n", listed ? "MISS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
  (listed ? misses : failures)++;
}

std::string fmt(const char* format, double a, double b = 0.0, double c = 0.0) {
  char text[200];
  std::snprintf(text, sizeof text, format, a, b, c);
  return text;
}

bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

Corner linear() { return read_corner(cases + "/model_linear.txt"); }

// inputs

void test_inputs() {
  Corner c = linear();
  check("linear table read", near(c.segment(3, 10), 250.0 + 3 * 64.0 + 10 * 2.0, 1e-9) && near(c.offset_dac_ps[31], 46.5, 1e-9) &&
                                 near(c.flip_main_ps, 18.0, 0) && near(c.logic_delay_ps, 2000.0, 0),
        fmt("segment(3, 10) %.3f ps", c.segment(3, 10)));
  check("falling table and load read", near(c.segment_fall(7, 63), 250.0 + 7 * 64.0 + 63 * 2.0 + 25.0, 1e-9) &&
                                          near(c.cal_load_ps, 130.0, 0),
        fmt("segment_fall(7, 63) %.3f ps, load %.1f ps", c.segment_fall(7, 63), c.cal_load_ps));
  check("fine count of the straight line", near(c.fine_lsb(5), 2.0, 1e-9), fmt("%.4f ps", c.fine_lsb(5)));
  Codes ends = deal({2, 3, 4, 5}, 0, 0);
  ends.fine = {0, 63, 10, 31};
  check("count at the codes of the straight line", near(mean_fine_lsb(c, ends), 2.0, 1e-9),
        fmt("%.4f ps", mean_fine_lsb(c, ends)));

  auto refused = [](const std::string& file, const std::string& must_say) {
    try {
      read_corner(file);
    } catch (const InputError& e) {
      std::string what = e.what();
      check("refuses " + file, what.find(must_say) != std::string::npos, what);
      return;
    }
    check("refuses " + file, false, "read without an error");
  };
  refused(cases + "/no_such_file.txt", "cannot open");
  refused(cases + "/bad_missing_key.txt", "missing key flip_zero_ps");
  refused(cases + "/bad_short_table.txt", "segment_ps table ends after 7 of 8 rows");
  refused(cases + "/bad_short_fall_table.txt", "segment_fall_ps table ends after 7 of 8 rows");
  refused(cases + "/bad_garbled_number.txt", "'4O2.0' is not a number");
  refused(cases + "/bad_negative_delay.txt", "not positive");

  try {
    parse_corner("corner tt\nvdd 1.8 1.9\n", "inline");
    check("refuses a key with two values", false, "read without an error");
  } catch (const InputError& e) {
    check("refuses a key with two values", std::string(e.what()).find("inline:2") != std::string::npos, e.what());
  }

  // the straight-line input with one value changed
  auto changed = [](const std::string& key, const std::string& value) {
    std::ifstream in(cases + "/model_linear.txt");
    std::ostringstream out;
    for (std::string line; std::getline(in, line);)
      out << (line.rfind(key + " ", 0) == 0 ? key + " " + value : line) << "\n";
    return out.str();
  };
  for (const char* load : {"0", "-130"}) {
    try {
      parse_corner(changed("cal_load_ps", load), "inline");
      check(std::string("refuses cal_load_ps ") + load, false, "read without an error");
    } catch (const InputError& e) {
      check(std::string("refuses cal_load_ps ") + load, std::string(e.what()).find("cal_load_ps must be positive") != std::string::npos,
            e.what());
    }
  }
  check("straight-line input rebuilt unchanged", near(parse_corner(changed("cal_load_ps", "130"), "inline").cal_load_ps, 130.0, 0));
}

// detector sign: the logic held in reset, the line forced to a delay

bool held_decision(Corner corner, double line_ps, bool zero) {
  Loop loop(corner, 2000.0);
  loop.set_line_override(line_ps);
  loop.run_for(40 * 2000.0);
  return zero ? loop.decision0() : loop.decision();
}

void test_detector() {
  Corner c = linear();
  const double t = 2000.0;
  // lock where ck0_skew + offset + D - T = flip_main, D = T + 18 ps at offset code 0
  check("line of 0.8 T reads early", held_decision(c, 0.8 * t, false));
  check("line 2 ps short of lock reads early", held_decision(c, t + 16.0, false));
  check("line 2 ps long of lock reads late", !held_decision(c, t + 20.0, false));
  check("line of 1.2 T reads late", !held_decision(c, 1.2 * t, false));
  check("line under T/2 reads late", !held_decision(c, 0.4 * t, false));
  check("line of 1.7 T reads early", held_decision(c, 1.7 * t, false));

  // The tap is high for T/2 plus four falls 25 ps behind the rises, so the late window after one
  // period ends at 1.5 T - 100 ps + flip_main.
  double end = 1.5 * t - 100.0 + c.flip_main_ps;
  check("line 10 ps short of 1.5 T - 82 ps reads late", !held_decision(c, end - 10.0, false));
  check("line 10 ps past 1.5 T - 82 ps reads early", held_decision(c, end + 10.0, false));
  Corner even = c;
  even.segment_fall_ps = even.segment_ps;
  check("with even edges 1.5 T - 72 ps reads late", !held_decision(even, end + 10.0, false));

  check("0 deg tap before the flip point reads early", held_decision(c, t, true));
  Corner late = c;
  late.flip_zero_ps = -3.0;
  check("0 deg tap after the flip point reads late", !held_decision(late, t, true));
}

// clocking: clk_logic, window, hold enable and decision against the divider count

void test_clocking() {
  Corner c = linear();
  const double t = 2000.0;
  Loop loop(c, t);
  std::vector<std::pair<double, int>> rises;   // time and count
  std::vector<std::pair<double, int>> samples; // main detector
  std::map<std::string, std::vector<std::pair<double, int>>> flops;
  loop.on_trace = [&](const char* signal, double time, int value) {
    if (!std::strcmp(signal, "ref")) rises.emplace_back(time, value);
    else if (!std::strcmp(signal, "pd")) samples.emplace_back(time, value);
    else flops[signal].emplace_back(time, value);
  };
  std::vector<Update> updates;
  loop.on_update = [&](const Update& u) { updates.push_back(u); };
  release_reset(loop);
  loop.run_for(3e6);

  auto fall_of_count = [&](double time, int count) {
    // the falling edge whose retimed output changes at `time`
    double fall = time - c.window_delay_ps;
    for (auto& r : rises)
      if (near(r.first + 0.5 * t, fall, 1e-6)) return r.second == count;
    return false;
  };

  bool clk_ok = true, win_ok = true, hold_ok = true;
  int clk_rises = 0;
  for (auto& e : flops["clk"]) {
    clk_ok &= fall_of_count(e.first, e.second ? 0 : 4);
    clk_rises += e.second;
  }
  for (auto& e : flops["win"])
    if (e.second) win_ok &= fall_of_count(e.first, 4) || fall_of_count(e.first, 5);
    else win_ok &= !fall_of_count(e.first, 4) && !fall_of_count(e.first, 5);
  for (auto& e : flops["hold"])
    if (e.second) hold_ok &= fall_of_count(e.first, 6);
  check("clk_logic rises after count 0 and falls after count 4", clk_ok && clk_rises > 100, fmt("%.0f rises", clk_rises));
  check("window high for counts 4 and 5", win_ok);
  check("hold enable for count 6", hold_ok);

  // Every decision the logic reads is the sample at the edge of count 7 before its clock edge.
  int wrong = 0, compared = 0;
  for (auto& u : updates) {
    double last7 = -1.0;
    for (auto& r : rises)
      if (r.first < u.time_ps && r.second == 7) last7 = r.first;
    if (last7 < 0.0 || u.time_ps - last7 > 8 * t) continue;
    for (auto& s : samples)
      if (near(s.first, last7 + c.flip_main_ps, 1e-6)) {
        ++compared;
        wrong += s.second != u.decision;
      }
  }
  check("logic reads the detector of count 7", compared > 100 && wrong == 0, fmt("%.0f of %.0f wrong", wrong, compared));
}

// The codes reach the line in the window: the tap edge of count 5 still shows the old codes, the
// one sampled at count 7 (all four segments loaded) shows the new ones.
void test_window() {
  Corner c = linear();
  const double t = 2000.0;
  Loop loop(c, t);
  std::vector<int> count_of_edge;
  std::map<long, double> error_of_edge;
  loop.on_trace = [&](const char* signal, double, int value) {
    if (!std::strcmp(signal, "ref")) count_of_edge.push_back(value);
  };
  loop.on_tap = [&](long edge, double, double error) { error_of_edge[edge] = error; };
  struct Change {
    double time;
    Codes before, after;
  };
  std::vector<Change> changes;
  loop.on_update = [&](const Update& u) {
    if (u.after != u.before) changes.push_back({u.time_ps, u.before, u.after});
  };
  release_reset(loop);
  loop.run_for(12e6);

  int compared = 0, wrong = 0;
  for (size_t i = 0; i + 1 < changes.size(); ++i) {
    // the edges between this change and the next, by count
    long first = -1;
    for (long e = 0; e < static_cast<long>(count_of_edge.size()); ++e)
      if (e * t + 1.0 > changes[i].time && count_of_edge[e] == 5) {
        first = e;
        break;
      }
    if (first < 0 || changes[i + 1].time < (first + 2) * t + 1.0) continue;
    if (!error_of_edge.count(first) || !error_of_edge.count(first + 2)) continue;
    double old_error = loop.tap_error_ps(changes[i].before);
    double new_error = loop.tap_error_ps(changes[i].after);
    if (std::fabs(old_error - new_error) < 1.0 || changes[i].before.offset != changes[i].after.offset) continue;
    ++compared;
    bool bad = !near(error_of_edge[first], old_error, 0.01) || !near(error_of_edge[first + 2], new_error, 0.01);
    wrong += bad;
    if (bad)
      std::printf("     change at %.1f ns: errors %.2f, %.2f, %.2f ps against %.2f then %.2f ps\n", changes[i].time * 1e-3,
                  error_of_edge[first], error_of_edge[first + 1], error_of_edge[first + 2], old_error, new_error);
  }
  check("codes reach the tap between counts 5 and 7", compared > 10 && wrong == 0, fmt("%.0f of %.0f wrong", wrong, compared));
}

// lock point and update step on the straight-line table, where both are known by hand

void test_linear_lock() {
  Corner c = linear();
  const double t = 2000.0;
  Loop loop(c, t);
  StepRecorder steps(loop);
  std::vector<double> lines;
  loop.on_update = [&](const Update& u) {
    steps.take(u);
    if (u.state == kTrack && u.locked) lines.push_back(loop.line_ps(u.after));
  };
  // the straight line's lowest delay is 1000 ps, 15.625 steps of 64 ps, and its fine count 2 ps
  double released = release_reset(loop);
  bool locked = loop.run_until([&] { return loop.locked(); }, 20e6);
  check("straight line locks", locked, fmt("%.3f us", (loop.now() - released) * 1e-6));
  if (!locked) return;

  // offset: the largest code with 1.5 code < 18 ps is 11
  int offset = loop.read(kOffset) & 0x1f;
  check("offset code by hand", offset == 11, fmt("code %.0f", offset));

  lines.clear();
  loop.run_for(5e6);
  double mean = 0.0;
  for (double v : lines) mean += v / lines.size();
  double lock_line = t + c.flip_main_ps - c.ck0_skew_ps - c.offset_dac_ps[offset];
  check("locked line at T + flip_main - ck0_skew - offset_dac", !lines.empty() && near(mean, lock_line, 8.0),
        fmt("mean %.2f ps against %.2f ps", mean, lock_line));

  // r = 32 counts a coarse step, k = 4 nearest 8 ps of 2 ps counts, so every update is 8 ps
  int ratio = loop.read(kRatio), k = loop.read(kStepK);
  check("r of the straight line", std::abs(ratio - 128) <= 2, fmt("R %.0f, r %.2f", ratio, ratio / 4.0));
  check("k of the straight line", k == 4, fmt("k %.0f", k));
  check("update step is k times 2 ps", steps.stats.updates > 10 && near(steps.stats.smallest, 8.0, 0.01) &&
                                         near(steps.stats.largest, 8.0, 0.01),
        fmt("%.3f to %.3f ps", steps.stats.smallest, steps.stats.largest));

  // Recovery from 100 ps short: twelve updates of 8 ps, each after four early decisions (N = 4),
  // so about 12 x 4 x 8 cycles of 2 ns
  Preset p = make_preset(loop, -100.0);
  Loop again(c, t);
  std::vector<std::pair<double, double>> errors;
  again.on_tap = [&](long, double time, double error) { errors.emplace_back(time, error); };
  bool tracking = preset_before_reference(again, p);
  again.run_for(4e6);
  double at = recovery_ps(errors, 0.0, 4 * 2.0, 64);
  check("preset reaches tracking", tracking);
  check("preset 100 ps short", !errors.empty() && near(errors.front().second, -100.0, 2.0),
        fmt("first error %.2f ps", errors.empty() ? NAN : errors.front().second));
  check("recovery by hand, 768 ns", at > 0.0 && near(at * 1e-3, 768.0, 70.0), fmt("%.1f ns", at * 1e-3));
}

// The calibration load: at 1100 ps the straight line locks at coarse 0 with F = 50.75, so
// calibration steps segment 0 up. With the 130 ps load on, F goes to 50.75 + 65 counts, and r of
// 32 counts comes out of the difference whatever the load.
void test_calibration_load() {
  Corner c = linear();
  const double t = 1100.0;
  Loop loop(c, t);
  // F as the load goes on, and as segment 0 steps up
  int unloaded = -1, loaded = -1;
  bool on = false, outside = false;
  loop.on_update = [&](const Update& u) {
    if (u.cal_en && u.state != kCalibrate) outside = true;
    if (u.cal_en && !on) unloaded = u.before.total_fine();
    if (u.cal_en && u.after.coarse(0) > u.before.coarse(0)) loaded = u.before.total_fine();
    on = u.cal_en;
  };
  ColdStart start = cold_start(loop, 20e6);
  check("straight line locks at 1100 ps", start.locked, fmt("%.3f us", start.lock_time_ps * 1e-6));
  check("lock at coarse 0", loop.outputs().coarse(0) == 0 && loop.outputs().coarse(3) == 0, loop.outputs().text());
  check("F without the load, 50.75 counts by hand", std::abs(unloaded - 50.75) < 1.5, fmt("F %.0f", unloaded));
  check("F with the load on, 115.75 counts by hand", std::abs(loaded - 115.75) < 1.5, fmt("F %.0f", loaded));
  check("load off outside calibration", !outside);
  int ratio = loop.read(kRatio);
  check("r of the straight line through the load", std::abs(ratio - 128) <= 2, fmt("R %.0f, r %.2f", ratio, ratio / 4.0));
}

// signed correction, supply factor and divider restart
void test_loop_controls() {
  Corner c = linear();
  Loop loop(c, 2000.0);
  StepRecorder steps(loop);
  Update u;
  u.state_before = u.state = kTrack;
  u.before = deal({3, 3, 3, 3}, 100, 11);
  u.after = deal({3, 3, 3, 3}, 104, 11);
  u.decision = true;
  steps.take(u);
  u.decision = false;
  steps.take(u);
  check("early decision lengthening the line reads +8 ps, late one -8 ps",
        steps.stats.updates == 2 && near(steps.stats.largest, 8.0, 1e-9) && near(steps.stats.smallest, -8.0, 1e-9),
        fmt("%.3f to %.3f ps", steps.stats.smallest, steps.stats.largest));

  // an exchange window of 64 - 31 x 2 = +2 ps on an early decision, then its counts on a late one
  StepRecorder windows(loop);
  u.before = deal({3, 3, 3, 3}, 240, 11);
  u.after = u.before;
  u.after.therm[0] = thermometer(4);
  u.after.fine[0] -= 31;
  u.decision = true;
  windows.take(u);
  u.before = u.after;
  u.after.fine[1] += 1;
  u.after.fine[2] += 1;
  u.after.fine[3] += 1;
  u.after.fine[0] += 1;
  u.decision = false;
  windows.take(u);
  check("exchange window apart, +2 ps, and its counts +8 ps the way it asked",
        windows.exchanges.updates == 1 && near(windows.exchanges.largest, 2.0, 1e-9) && windows.stats.updates == 1 &&
            near(windows.stats.largest, 8.0, 1e-9),
        fmt("exchange %.3f ps, update %.3f ps", windows.exchanges.largest, windows.stats.largest));
  u.before = u.after;
  u.after.fine[0] += 1;
  windows.take(u);
  check("the next update signed by its own decision", windows.stats.updates == 2 && near(windows.stats.smallest, -2.0, 1e-9),
        fmt("%.3f ps", windows.stats.smallest));

  Codes codes = deal({3, 3, 3, 3}, 100, 11);
  double line = loop.line_ps(codes);
  loop.set_supply_scale(1.1);
  check("supply factor scales the line", near(loop.line_ps(codes), 1.1 * line, 1e-9), fmt("%.2f ps", loop.line_ps(codes)));
  loop.set_supply_scale(1.0);
  loop.ramp_supply_scale(0.1, 1.05);
  loop.run_for(0.25e6);
  check("supply ramp of 0.1 a us, a quarter us in", near(loop.supply_scale(), 1.025, 1e-9), fmt("%.4f", loop.supply_scale()));
  loop.run_for(1e6);
  check("supply ramp stops at its target", near(loop.supply_scale(), 1.05, 1e-12), fmt("%.4f", loop.supply_scale()));

  for (int count : {2, 6}) {
    Loop again(c, 2000.0);
    again.run_for(1e5);
    again.stop_reference();
    again.run_for(1e5);
    int first = -1;
    again.on_trace = [&](const char* signal, double, int value) {
      if (first < 0 && !std::strcmp(signal, "ref")) first = value;
    };
    again.start_reference(count);
    again.run_for(1e4);
    check(fmt("divider restarts at count %.0f", count), first == count, fmt("first count %.0f", first));
  }
}

// figure picking and the recovery search

void test_picking() {
  check("largest of 3 and 7", largest_of({3.0, 7.0}) == 7.0 && largest_of({7.0, 3.0}) == 7.0);
  check("smallest of 3 and 7", smallest_of({3.0, 7.0}) == 3.0 && smallest_of({7.0, 3.0}) == 3.0);
  bool threw = false;
  try {
    largest_of({});
  } catch (const std::exception&) {
    threw = true;
  }
  check("no values to pick from fails", threw);

  std::vector<std::pair<double, double>> errors = {{0, -100}, {1, -50}, {2, -5}, {3, 20}, {4, 3}, {5, -2}, {6, 1}, {7, 2}};
  check("recovery at the first of three edges inside", recovery_ps(errors, 0.0, 10.0, 3) == 4.0,
        fmt("%.0f", recovery_ps(errors, 0.0, 10.0, 3)));
  check("no recovery when it never holds", recovery_ps(errors, 0.0, 10.0, 5) == -1.0);
  check("recovery bound is strict", recovery_ps({{0, 10.0}, {1, -10.0}}, 0.0, 10.0, 1) == -1.0);
  // a limit cycle at -0.4 and -7.2 ps: outside a 6.8 ps band about zero, inside it about its mean
  std::vector<std::pair<double, double>> offset_cycle = {{0, -60}, {1, -30}, {2, -0.4}, {3, -7.2}, {4, -0.4},
                                                         {5, -7.2}};
  check("band about zero misses a limit cycle off the flip point",
        recovery_ps(offset_cycle, 0.0, 6.8, 4) == -1.0);
  check("band about the settled mean finds it", recovery_ps(offset_cycle, -3.8, 6.8, 4) == 2.0,
        fmt("%.0f", recovery_ps(offset_cycle, -3.8, 6.8, 4)));
  check("band about a mean on the other side finds it too",
        recovery_ps({{0, 60}, {1, 30}, {2, 0.4}, {3, 7.2}, {4, 0.4}, {5, 7.2}}, 3.8, 6.8, 4) == 2.0);

  StepStats s;
  s.add(9.0);
  s.add(5.0);
  s.add(7.0);
  check("step statistics", s.smallest == 5.0 && s.largest == 9.0 && s.updates == 3 && near(s.mean(), 7.0, 1e-12));
  StepStats t;
  t.add(-3.0);
  t.add(4.0);
  check("step statistics in the other order", t.smallest == -3.0 && t.largest == 4.0 && t.updates == 2);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: test_model CASES_FOLDER\n");
    return 2;
  }
  cases = argv[1];
  try {
    test_inputs();
    test_detector();
    test_clocking();
    test_window();
    test_linear_lock();
    test_calibration_load();
    test_loop_controls();
    test_picking();
  } catch (const std::exception& e) {
    std::printf("FAIL test run stopped: %s\n", e.what());
    ++failures;
  }
  std::printf("model tests: %d failed, %d listed misses\n", failures, misses);
  return failures ? 1 : 0;
}
