// Event-driven DLL loop around the Verilated yqs_logic
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <string>
#include <vector>

#include "corner.hpp"

class Vyqs_logic;
class VerilatedContext;

namespace yqs {

enum State { kIdle = 0, kSearch = 1, kAcquire = 2, kCalibrate = 3, kTrack = 4, kRamp = 5, kFail = 6 };

enum Register {
  kControl = 0, kRefPs = 1, kStatus = 2, kRatio = 3, kFineStep = 4, kStepK = 5,
  kCode0 = 6, kPreset = 10, kOffset = 11, kLowest = 12
};

constexpr int kSegments = 4;
constexpr int kCoarseTop = kCoarseCodes - 1;

// the logic's code outputs, or a segment's register
struct Codes {
  std::array<uint16_t, kSegments> therm{};
  std::array<int, kSegments> fine{};
  int offset = 0;

  bool operator==(const Codes& o) const { return therm == o.therm && fine == o.fine && offset == o.offset; }
  bool operator!=(const Codes& o) const { return !(*this == o); }
  int coarse(int s) const;
  bool valid(int s) const;  // thermometer without a hole
  int total_fine() const { return fine[0] + fine[1] + fine[2] + fine[3]; }
  std::string text() const;
};

int thermometer_count(uint16_t therm);
bool thermometer_valid(uint16_t therm);
uint16_t thermometer(int coarse);

// one rising edge of clk_logic
struct Update {
  long index = 0;
  double time_ps = 0.0;
  bool decision = false;
  bool decision0 = false;
  Codes before, after;
  int state_before = 0;
  int state = 0;
  uint16_t status = 0;
  bool locked = false;
  bool cal_en = false;
};

// the logic's input pins as it takes a rising clk_logic edge
struct LogicPins {
  bool rst_n = false;
  bool decision = false;
  bool decision0 = false;
  bool ref_ok = false;
  bool reg_we = false;
  int reg_addr = 0;
  uint16_t reg_wdata = 0;
};

class Loop {
 public:
  Loop(const Corner& corner, double period_ps);
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  // Registers the logic leaves unreset start random instead of 0 in every loop made after this.
  static void randomize_initial_state(int seed) { random_seed_ = seed; }

  const Corner& corner() const { return corner_; }
  double now() const { return now_; }

  // reference
  double period() const { return period_; }
  void set_period(double period_ps);
  void ramp_period(double ps_per_us, double target_ps);
  bool ramping() const { return ramp_rate_ != 0.0; }
  void stop_reference();
  // a divider count of 0 to 7 restarts the divider so that the first edge takes that count
  void start_reference(int divider_count = -1);
  bool reference_running() const { return !stopped_; }
  bool ref_ok() const { return ref_ok_; }
  long edges() const { return edge_count_; }

  // pins and registers
  void set_reset(bool asserted);
  bool in_reset() const { return !rst_n_; }
  void write(int address, uint16_t data);
  bool writes_pending() const { return !writes_.empty(); }
  uint16_t read(int address);
  int state() { return read(kStatus) & 0xf; }

  // The logic takes a preset on a clock of its own before the reference starts, and the segment
  // registers start at the codes it then puts out, as the transistor run starts them.
  void clock_alone(int cycles);
  void load_registers_from_logic();

  // line disturbances
  void set_ripple(double amplitude_ps, double frequency_hz);
  void set_line_override(double line_ps) { line_override_ps_ = line_ps; }
  // every segment delay, rising and falling, times a supply factor that can ramp
  void set_supply_scale(double scale);
  void ramp_supply_scale(double per_us, double target);
  double supply_scale() const;

  void run_for(double duration_ps);
  bool run_until(const std::function<bool()>& done, double limit_ps);

  // observation
  const Codes& outputs() const { return logic_out_; }
  const Codes& line_codes() const { return line_; }   // segment registers and the DAC's code
  bool locked() const;
  bool cal_en() const { return cal_en_; }
  bool decision() const { return decision_q_; }
  bool decision0() const { return decision0_q_; }
  long updates() const { return update_count_; }
  double line_ps(const Codes& codes) const;
  double line_now_ps() const { return line_ps(line_); }
  double tap_error_ps(const Codes& codes) const;
  double lock_line_ps(int offset_code) const;

  std::function<void(const Update&)> on_update;
  std::function<void(long edge, double time_ps, double error_ps)> on_tap;
  std::function<void(double time_ps, bool locked)> on_locked;
  std::function<void(double time_ps, bool ref_ok)> on_ref_ok;
  std::function<void(double time_ps, bool open)> on_window;
  std::function<void(double time_ps, const std::string& what)> on_fault;
  std::function<void(const char* signal, double time_ps, int value)> on_trace;
  std::function<void(const LogicPins&)> on_clock;

 private:
  enum Kind { kAnnounce, kRefRise, kRefFall, kSegmentIn, kSegmentOut, kSampleMain, kSampleZero,
              kRetime, kCodesOut, kCalLoad, kRefOkCheck };
  struct Event {
    double time;
    long order;
    Kind kind;
    int segment;
    long edge;
    Codes codes;
    std::array<bool, 5> flops;
    bool level = false;
  };
  struct Later {
    bool operator()(const Event& a, const Event& b) const {
      return a.time != b.time ? a.time > b.time : a.order > b.order;
    }
  };
  struct Pulse {
    double rise;
    double width;
  };

  void schedule(Event e);
  void handle(const Event& e);
  void announce(long edge);
  void reference_rise(const Event& e);
  void reference_fall(const Event& e);
  void segment_in(int segment, long edge, double time);
  void segment_out(const Event& e);
  void report_tap(long edge);
  void retime(const Event& e);
  void clock_edge(bool level);
  void settle();
  static bool high_at(const std::deque<Pulse>& pulses, double t);

  static int random_seed_;
  Corner corner_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vyqs_logic> logic_;

  std::priority_queue<Event, std::vector<Event>, Later> queue_;
  long order_ = 0;
  double now_ = 0.0;

  // reference
  double period_;
  double ramp_rate_ = 0.0;
  double ramp_target_ = 0.0;
  bool stopped_ = false;
  bool announce_pending_ = false;
  long next_edge_ = 0;
  long edge_count_ = 0;
  double ahead_ps_ = 0.0;
  struct Edge {
    double time;
    double period;
    double arrival;   // of its 360 deg tap edge
    double sample;    // its main detector's sampling instant
    double stretch;   // falling minus rising delay of the segments passed so far
  };
  std::deque<Edge> edge_;   // by edge number, from edge_base_
  long edge_base_ = 0;
  Edge* edge_at(long n);
  double ramp_clock_ = 0.0;

  // divider and retime flops
  int count_;
  bool clk_q_ = false, win_q_ = false, hold_q_ = false, decision_q_ = false, decision0_q_ = false;

  // detectors and bias_ref
  bool pd_q_ = false, pd0_q_ = false;
  std::deque<Pulse> ck0_, tap360_;
  bool ref_ok_ = true;
  int edges_since_return_ = 0;
  long last_edge_ = -1;

  // logic pins
  bool rst_n_ = false;
  std::deque<std::pair<int, uint16_t>> writes_;
  Codes logic_out_;
  bool locked_ = false;
  bool cal_en_ = false;
  bool cal_load_on_ = false;
  long update_count_ = 0;

  // line
  Codes code_bus_;
  Codes line_;
  double ripple_amplitude_ps_ = 0.0;
  double ripple_hz_ = 0.0;
  double line_override_ps_ = -1.0;
  double supply_scale_ = 1.0;
  double supply_rate_ = 0.0;   // per ps
  double supply_target_ = 1.0;
  double supply_clock_ = 0.0;
};

}  // namespace yqs
