#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "Vyqs_logic.h"
#include "verilated.h"

namespace yqs {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kNan = std::numeric_limits<double>::quiet_NaN();

// bias_ref's activity detector: its hold node decays below the trigger about 45 ns after the
// last edge, and a few edges pump it back over the trigger
constexpr double kRefOkDropPs = 45000.0;
constexpr int kRefOkReturnEdges = 4;

// The transistor runs start the divider at count 4 with every retime flop at 0, so the model does.
constexpr int kDividerStart = 4;

constexpr size_t kEdgesKept = 64;
constexpr size_t kPulsesKept = 8;

constexpr int kThermBits = kCoarseCodes - 1;
constexpr uint16_t kThermMask = (1u << kThermBits) - 1;

}  // namespace

int thermometer_count(uint16_t therm) { return __builtin_popcount(therm & kThermMask); }

bool thermometer_valid(uint16_t therm) {
  if (therm >> kThermBits) return false;
  return (therm & (therm + 1)) == 0;
}

uint16_t thermometer(int coarse) { return static_cast<uint16_t>((1u << coarse) - 1); }

int Codes::coarse(int s) const { return thermometer_count(therm[s]); }
bool Codes::valid(int s) const { return thermometer_valid(therm[s]) && fine[s] >= 0 && fine[s] < kFineCodes; }

std::string Codes::text() const {
  std::ostringstream out;
  for (int s = 0; s < kSegments; ++s) out << (s ? " " : "") << coarse(s) << "." << fine[s];
  out << " offset " << offset;
  return out.str();
}

int Loop::random_seed_ = 0;

Loop::Loop(const Corner& corner, double period_ps)
    : corner_(corner), context_(new VerilatedContext), period_(period_ps), count_(kDividerStart) {
  if (random_seed_) {
    context_->randReset(2);
    context_->randSeed(random_seed_++);
  }
  logic_.reset(new Vyqs_logic(context_.get(), "yqs_logic"));
  ahead_ps_ = 1.0 + std::max(0.0, -std::min({corner_.flip_main_ps, corner_.flip_zero_ps, corner_.ck0_skew_ps}));

  // rst_n falls after a first evaluation, because the logic's asynchronous resets act on an edge in
  // simulation while the flops are held for as long as the pin is low
  logic_->clk = 0;
  logic_->rst_n = 1;
  logic_->decision = 0;
  logic_->decision0 = 0;
  logic_->ref_ok = 1;
  logic_->reg_addr = 0;
  logic_->reg_wdata = 0;
  logic_->reg_we = 0;
  logic_->eval();
  logic_->rst_n = 0;
  settle();
  code_bus_ = logic_out_;
  line_ = logic_out_;
  start_reference();
}

Loop::~Loop() { logic_->final(); }

// reference

void Loop::set_period(double period_ps) {
  period_ = period_ps;
  ramp_rate_ = 0.0;
}

void Loop::ramp_period(double ps_per_us, double target_ps) {
  ramp_rate_ = (target_ps >= period_ ? 1.0 : -1.0) * std::fabs(ps_per_us) * 1e-6;
  ramp_target_ = target_ps;
  ramp_clock_ = now_;
}

void Loop::stop_reference() { stopped_ = true; }

// The divider's dynamic nodes do not hold through a stop, so a caller can restart it at any count.
// The retime flops are static and keep what they held.
void Loop::start_reference(int divider_count) {
  if (divider_count >= 0) count_ = (divider_count + 7) & 7;
  stopped_ = false;
  if (!announce_pending_) {
    announce_pending_ = true;
    schedule({now_, 0, kAnnounce, 0, next_edge_, {}, {}});
  }
}

Loop::Edge* Loop::edge_at(long n) {
  if (n < edge_base_ || n >= edge_base_ + static_cast<long>(edge_.size())) return nullptr;
  return &edge_[n - edge_base_];
}

// Edge n is announced a little ahead of its time, so that the sampling instants and the 0 deg
// edge can fall before the detector clock when a flip point or the skew is negative.
void Loop::announce(long n) {
  announce_pending_ = false;
  if (stopped_) return;

  double t = now_ + ahead_ps_;
  if (ramp_rate_ != 0.0) {
    period_ += ramp_rate_ * (t - ramp_clock_);
    ramp_clock_ = t;
    if ((ramp_rate_ > 0.0) == (period_ >= ramp_target_)) {
      period_ = ramp_target_;
      ramp_rate_ = 0.0;
    }
  }

  edge_.push_back({t, period_, kNan, kNan, 0.0});
  while (edge_.size() > kEdgesKept) {
    edge_.pop_front();
    ++edge_base_;
  }

  // ckpd at t, or later by the calibration load; ck0 at t + ck0_skew + offset_dac[code]
  double ckpd = t + (cal_load_on_ ? corner_.cal_load_ps : 0.0);
  double ck0 = t + corner_.ck0_skew_ps + corner_.offset_dac_ps[line_.offset];
  schedule({t, 0, kRefRise, 0, n, {}, {}});
  schedule({ckpd + corner_.flip_main_ps, 0, kSampleMain, 0, n, {}, {}});
  schedule({ckpd + corner_.flip_zero_ps, 0, kSampleZero, 0, n, {}, {}});
  schedule({ck0, 0, kSegmentIn, 0, n, {}, {}});
  schedule({t + 0.5 * period_, 0, kRefFall, 0, n, {}, {}});

  next_edge_ = n + 1;
  announce_pending_ = true;
  schedule({t + period_ - ahead_ps_, 0, kAnnounce, 0, n + 1, {}, {}});
}

void Loop::reference_rise(const Event& e) {
  count_ = (count_ + 1) & 7;
  ++edge_count_;
  last_edge_ = e.edge;
  if (on_trace) on_trace("ref", now_, count_);

  if (!ref_ok_ && ++edges_since_return_ >= kRefOkReturnEdges) {
    ref_ok_ = true;
    logic_->ref_ok = 1;
    settle();
    if (on_ref_ok) on_ref_ok(now_, true);
  }
  schedule({now_ + kRefOkDropPs, 0, kRefOkCheck, 0, e.edge, {}, {}});
}

// divider decode (clk_logic for counts 0..3, window for 4 and 5, hold enable for 6), each taken
// by a retime_dff on the falling edge; the hold flop takes the detector when the enable is up
void Loop::reference_fall(const Event&) {
  Event r{now_ + corner_.window_delay_ps, 0, kRetime, 0, 0, {}, {}};
  r.flops[0] = count_ < 4;
  r.flops[1] = count_ == 4 || count_ == 5;
  r.flops[2] = count_ == 6;
  r.flops[3] = hold_q_ ? pd_q_ : decision_q_;
  r.flops[4] = hold_q_ ? pd0_q_ : decision0_q_;
  schedule(r);
}

void Loop::retime(const Event& e) {
  bool clk = e.flops[0];
  bool toggled = e.flops[1] != win_q_;
  win_q_ = e.flops[1];
  hold_q_ = e.flops[2];
  if (toggled && on_window) on_window(now_, win_q_);
  if (e.flops[3] != decision_q_ || e.flops[4] != decision0_q_) {
    decision_q_ = e.flops[3];
    decision0_q_ = e.flops[4];
    logic_->decision = decision_q_;
    logic_->decision0 = decision0_q_;
    settle();
    if (on_trace) on_trace("decision", now_, decision_q_);
  }
  if (on_trace) {
    on_trace("win", now_, win_q_);
    on_trace("hold", now_, hold_q_);
  }
  if (clk != clk_q_) {
    clk_q_ = clk;
    if (on_trace) on_trace("clk", now_, clk);
    clock_edge(clk);
  }
}

// line

void Loop::set_ripple(double amplitude_ps, double frequency_hz) {
  ripple_amplitude_ps_ = amplitude_ps;
  ripple_hz_ = frequency_hz;
}

void Loop::set_supply_scale(double scale) {
  supply_scale_ = scale;
  supply_rate_ = 0.0;
}

void Loop::ramp_supply_scale(double per_us, double target) {
  supply_scale_ = supply_scale();
  supply_clock_ = now_;
  supply_rate_ = (target >= supply_scale_ ? 1.0 : -1.0) * std::fabs(per_us) * 1e-6;
  supply_target_ = target;
}

double Loop::supply_scale() const {
  if (supply_rate_ == 0.0) return supply_scale_;
  double scale = supply_scale_ + supply_rate_ * (now_ - supply_clock_);
  return supply_rate_ > 0.0 ? std::min(scale, supply_target_) : std::max(scale, supply_target_);
}

// Each segment adds its falling minus rising delay to the pulse's high time.
void Loop::segment_in(int segment, long edge, double time) {
  int c = line_.coarse(segment), f = line_.fine[segment];
  double scale = supply_scale();
  double delay = line_override_ps_ > 0.0 ? 0.25 * line_override_ps_ : scale * corner_.segment(c, f);
  // supply ripple, shared equally by the four segments
  delay += 0.25 * ripple_amplitude_ps_ * std::sin(2.0 * kPi * ripple_hz_ * time * 1e-12);

  Edge* ref = edge_at(edge);
  if (segment == 0) {
    ck0_.push_back({time, 0.5 * (ref ? ref->period : period_)});
    if (ck0_.size() > kPulsesKept) ck0_.pop_front();
  }
  if (ref) ref->stretch += scale * (corner_.segment_fall(c, f) - corner_.segment(c, f));
  schedule({time + delay, 0, kSegmentOut, segment, edge, {}, {}});
}

// The code register loads on the segment's own rising edge while the window is high, after the
// edge has passed, so an edge already inside the segment keeps the old delay.
void Loop::segment_out(const Event& e) {
  int s = e.segment;
  if (rst_n_ && win_q_) {
    line_.therm[s] = code_bus_.therm[s];
    line_.fine[s] = code_bus_.fine[s];
    if (!line_.valid(s) && on_fault) {
      std::ostringstream what;
      what << "segment " << s << " loaded thermometer 0x" << std::hex << line_.therm[s] << std::dec << " fine "
           << line_.fine[s];
      on_fault(now_, what.str());
    }
  }

  if (s + 1 < kSegments) {
    segment_in(s + 1, e.edge, now_);
    return;
  }
  Edge* ref = edge_at(e.edge);
  if (ref) ref->arrival = now_;
  report_tap(e.edge + 1);
  tap360_.push_back({now_, ref ? 0.5 * ref->period + ref->stretch : 0.5 * period_});
  if (tap360_.size() > kPulsesKept) tap360_.pop_front();
}

// The 360 deg tap edge of reference edge n - 1 against the sampling instant of edge n, reported
// once both are known; the tap edge arrives on either side of the instant in lock.
void Loop::report_tap(long edge) {
  Edge* before = edge_at(edge - 1);
  Edge* ref = edge_at(edge);
  if (!on_tap || !before || !ref || std::isnan(before->arrival) || std::isnan(ref->sample)) return;
  if (ref->time - before->time < 1.5 * before->period) on_tap(edge, ref->sample, before->arrival - ref->sample);
}

// A tap reads high when it rose less than its high time before the sampling instant.
bool Loop::high_at(const std::deque<Pulse>& pulses, double t) {
  for (auto p = pulses.rbegin(); p != pulses.rend(); ++p)
    if (p->rise <= t) return t < p->rise + p->width;
  return false;
}

double Loop::line_ps(const Codes& codes) const {
  double total = 0.0;
  for (int s = 0; s < kSegments; ++s) total += corner_.segment(codes.coarse(s), codes.fine[s]);
  return supply_scale() * total;
}

// 360 deg tap against the main detector's sampling instant, late positive, with the calibration
// load off
double Loop::tap_error_ps(const Codes& codes) const {
  return corner_.ck0_skew_ps + corner_.offset_dac_ps[codes.offset] + line_ps(codes) - period_ - corner_.flip_main_ps;
}

double Loop::lock_line_ps(int offset_code) const {
  return period_ + corner_.flip_main_ps - corner_.ck0_skew_ps - corner_.offset_dac_ps[offset_code];
}

// logic

void Loop::set_reset(bool asserted) {
  rst_n_ = !asserted;
  logic_->rst_n = rst_n_;
  if (asserted) {
    line_.therm.fill(0);
    line_.fine.fill(0);
  }
  settle();
}

void Loop::write(int address, uint16_t data) { writes_.emplace_back(address, data); }

uint16_t Loop::read(int address) {
  logic_->reg_addr = address;
  logic_->eval();
  return logic_->reg_rdata;
}

bool Loop::locked() const { return locked_; }

// outputs reach the segment registers and the DAC logic_delay after they change
void Loop::settle() {
  logic_->eval();

  Codes out;
  uint64_t therm = logic_->coarse_therm;
  uint32_t fine = logic_->fine;
  for (int s = 0; s < kSegments; ++s) {
    out.therm[s] = static_cast<uint16_t>((therm >> (kThermBits * s)) & kThermMask);
    out.fine[s] = static_cast<int>((fine >> (6 * s)) & 0x3f);
  }
  out.offset = logic_->offset & 0x1f;
  if (out != logic_out_) {
    logic_out_ = out;
    Event e{now_ + corner_.logic_delay_ps, 0, kCodesOut, 0, 0, out, {}};
    schedule(e);
  }

  bool cal_en = logic_->cal_en;
  if (cal_en != cal_en_) {
    cal_en_ = cal_en;
    Event e{now_ + corner_.logic_delay_ps, 0, kCalLoad, 0, 0, {}, {}};
    e.level = cal_en;
    schedule(e);
  }

  bool locked = logic_->locked;
  if (locked != locked_) {
    locked_ = locked;
    if (on_locked) on_locked(now_, locked);
  }
}

void Loop::clock_edge(bool level) {
  if (!level) {
    logic_->clk = 0;
    settle();
    return;
  }

  Update u;
  u.index = update_count_++;
  u.time_ps = now_;
  u.decision = decision_q_;
  u.decision0 = decision0_q_;
  u.before = logic_out_;
  u.state_before = read(kStatus) & 0xf;

  bool writing = !writes_.empty();
  if (writing) {
    logic_->reg_addr = writes_.front().first;
    logic_->reg_wdata = writes_.front().second;
    logic_->reg_we = 1;
    writes_.pop_front();
  }
  if (on_clock) {
    LogicPins pins;
    pins.rst_n = logic_->rst_n;
    pins.decision = logic_->decision;
    pins.decision0 = logic_->decision0;
    pins.ref_ok = logic_->ref_ok;
    pins.reg_we = logic_->reg_we;
    pins.reg_addr = logic_->reg_addr;
    pins.reg_wdata = logic_->reg_wdata;
    on_clock(pins);
  }
  // the write's pins settle before the edge, as they do on the chip, so the clock gates see them
  if (writing) logic_->eval();
  logic_->clk = 1;
  settle();
  if (writing) {
    logic_->reg_we = 0;
    settle();
  }

  u.after = logic_out_;
  u.status = read(kStatus);
  u.state = u.status & 0xf;
  u.locked = locked_;
  u.cal_en = cal_en_;
  if (on_update) on_update(u);
}

void Loop::clock_alone(int cycles) {
  for (int i = 0; i < cycles; ++i) {
    clock_edge(true);
    clock_edge(false);
  }
}

void Loop::load_registers_from_logic() {
  code_bus_ = logic_out_;
  line_ = logic_out_;
}

// event loop

void Loop::schedule(Event e) {
  e.order = order_++;
  queue_.push(e);
}

void Loop::handle(const Event& e) {
  switch (e.kind) {
    case kAnnounce: announce(e.edge); break;
    case kRefRise: reference_rise(e); break;
    case kRefFall: reference_fall(e); break;
    case kSegmentIn: segment_in(e.segment, e.edge, now_); break;
    case kSegmentOut: segment_out(e); break;
    case kRetime: retime(e); break;

    // main detector: early when ck0_skew + offset_dac[code] + D - T < flip_main, read here as the
    // 360 deg tap high at ckpd + flip_main; second detector: early when ck0_skew + offset_dac[code]
    // < flip_zero, the 0 deg tap high at ckpd + flip_zero
    case kSampleMain: {
      pd_q_ = high_at(tap360_, now_);
      if (on_trace) on_trace("pd", now_, pd_q_);
      if (Edge* ref = edge_at(e.edge)) ref->sample = now_;
      report_tap(e.edge);
      break;
    }
    case kSampleZero:
      pd0_q_ = high_at(ck0_, now_);
      if (on_trace) on_trace("pd0", now_, pd0_q_);
      break;

    case kCodesOut:
      code_bus_ = e.codes;
      line_.offset = e.codes.offset;
      break;

    case kCalLoad:
      cal_load_on_ = e.level;
      if (on_trace) on_trace("cal_load", now_, e.level);
      break;

    case kRefOkCheck:
      if (last_edge_ == e.edge && ref_ok_) {
        ref_ok_ = false;
        edges_since_return_ = 0;
        logic_->ref_ok = 0;
        settle();
        if (on_ref_ok) on_ref_ok(now_, false);
      }
      break;
  }
}

void Loop::run_for(double duration_ps) {
  run_until([] { return false; }, duration_ps);
}

bool Loop::run_until(const std::function<bool()>& done, double limit_ps) {
  double end = now_ + limit_ps;
  while (!queue_.empty() && queue_.top().time <= end) {
    Event e = queue_.top();
    queue_.pop();
    now_ = e.time;
    handle(e);
    if (done()) return true;
  }
  now_ = end;
  return done();
}

}  // namespace yqs
