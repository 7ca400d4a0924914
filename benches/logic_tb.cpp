#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "Vbowsar_ctrl.h"
#include "verilated.h"

namespace {

// PLAN VALUES
constexpr double target_gain = 8.0;    // V/V at the nominal code
constexpr int nominal_code = 12;
constexpr double mirror_units = 35.0;  // tail = IBIAS·(35 + code)/M
constexpr double delta_lsb = 4.0;
constexpr double pole = 0.9;
constexpr double b1 = target_gain * (1.0 - pole);
constexpr double weight = pole * (1.0 + 1.0 / b1) / b1;  // g, second pair against main pair
constexpr double b2b = pole / weight;
constexpr double b2a = b1 - b2b;

// The plan gives no figure for k. This one makes one LSB of D- worth 0.8% of the gain at the
// comparator, the plan's truncation term.
constexpr double coupling = 1.0 / (2.0 * weight * delta_lsb * target_gain * 0.008);

// The target cap nulls the response half a nominal trim step above the target.
constexpr double null_gain = target_gain * (1.0 + 0.5 / (mirror_units + nominal_code));

constexpr int midcode = 256;
constexpr int max_failure_lines = 40;

// CHECK COUNTS
long checks = 0;
long failures = 0;

void fail(const char* format, ...) {
  failures++;
  if (failures > max_failure_lines) return;
  va_list args;
  va_start(args, format);
  std::vprintf(format, args);
  va_end(args);
  std::printf("\n");
}

// OUTPUT LINES
struct Lines {
  unsigned dac_bit = 0;
  bool dac_trk = false, dac_rst = false, cmp_en = false, amp_en = false, sel1 = false, sel2 = false;
  bool dump1 = false, dump2 = false, cal_open = false, vg_rst = false, hold_con = false;
  bool hold_trk = false, cal_tie = false, tgt_step = false, tgt_neg = false;
  unsigned trim = 0, dout = 0;
  bool dout_valid = false, cal_done = false;
  unsigned trim_out = 0;
};

Lines read(const Vbowsar_ctrl& dut) {
  Lines l;
  l.dac_bit = dut.dac_bit;
  l.dac_trk = dut.dac_trk;
  l.dac_rst = dut.dac_rst;
  l.cmp_en = dut.cmp_en;
  l.amp_en = dut.amp_en;
  l.sel1 = dut.sel1;
  l.sel2 = dut.sel2;
  l.dump1 = dut.dump1;
  l.dump2 = dut.dump2;
  l.cal_open = dut.cal_open;
  l.vg_rst = dut.vg_rst;
  l.hold_con = dut.hold_con;
  l.hold_trk = dut.hold_trk;
  l.cal_tie = dut.cal_tie;
  l.tgt_step = dut.tgt_step;
  l.tgt_neg = dut.tgt_neg;
  l.trim = dut.trim;
  l.dout = dut.dout;
  l.dout_valid = dut.dout_valid;
  l.cal_done = dut.cal_done;
  l.trim_out = dut.trim_out;
  return l;
}

// GAIN LAW
// A = 8·scale·((35 + code)/47)^exponent. Exponent 1 is the plan's weak-inversion pair; scale
// stands for process, temperature and load spread.
struct GainLaw {
  double scale = 1.0;
  double exponent = 1.0;

  double gain(int code) const {
    return target_gain * scale * std::pow((mirror_units + code) / (mirror_units + nominal_code), exponent);
  }

  int nearest_code() const {
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (std::fabs(gain(code) - target_gain) < std::fabs(gain(best) - target_gain)) best = code;
    return best;
  }

  // The search keeps a bit when the +Delta compare finds the gain low. With D- truncated, a code
  // reads low for certain below null - 1/(2·g·k·Delta) and high for certain above the null, so the
  // nearest code is the certain outcome only when no code lies between those two gains.
  bool settles_on_nearest() const {
    const int code = nearest_code();
    const double certain_low = null_gain - 1.0 / (2.0 * weight * coupling * delta_lsb);
    const bool below = code == 0 || gain(code) < certain_low;
    const bool above = code == 31 || gain(code + 1) > null_gain;
    return below && above;
  }
};

// ANALOG MODEL
// Voltages are in LSB at the top plates. The comparator keeps the bit under test when
// (q - D) + g·f + offset > 0, q being the input code after tracking or the code at which the
// top plates were last reset.
class Analog {
 public:
  GainLaw law;
  double comparator_offset = 0.0;  // LSB at the main pair
  double amplifier_offset = 0.0;   // LSB at X1, stored on the hold caps and cancelled there
  std::vector<double> inputs;
  size_t next_input = 0;
  double input = 0.0;
  bool cmp = false;

  // Stale charge left by the previous run, which only the clear phase removes.
  void start(double stale) {
    q = midcode;
    x1 = stale;
    reference = 0.0;
    f_cal = stale;
    u1 = stale;
    u2 = -stale;
    cs1 = cs2a = cs2b = 0.0;
    held = stale;
    flipped = true;
    next_input = 0;
    previous = Lines();
  }

  double main_pair(unsigned code) const { return q - static_cast<double>(code); }

  double second_pair() const {
    if (previous.cal_open) return f_cal;
    return flipped ? held : 0.0;
  }

  double comparator_input(unsigned code) const {
    return main_pair(code) + weight * second_pair() + comparator_offset;
  }

  // State at the end of a half cycle with these lines.
  void settle(const Lines& l) {
    if (l.dac_trk && !previous.dac_trk && next_input < inputs.size()) input = inputs[next_input++];
    if (l.dac_rst) q = l.dac_trk ? input : static_cast<double>(l.dac_bit);
    const double top = main_pair(l.dac_bit);

    if (l.vg_rst) {
      x1 = 0.0;
      u1 = 0.0;
      u2 = 0.0;
    }

    if (l.cal_open) {
      // open-loop amplifier on X1, hold caps referenced to its output at zero input
      if (l.cal_tie && !l.vg_rst) x1 = coupling * top;
      const double out = (l.amp_en && l.sel1) ? law.gain(l.trim) * (x1 + amplifier_offset) : 0.0;
      const double target = l.tgt_step ? (l.tgt_neg ? 1.0 : -1.0) * null_gain * coupling * delta_lsb : 0.0;
      if (l.hold_con && l.hold_trk) reference = out;
      if (l.hold_trk) f_cal = 0.0;
      else if (l.hold_con) f_cal = reference - out + target;
    } else {
      if (l.dump1 && !previous.dump1 && l.amp_en && l.sel1) u1 = pole * u1 + b1 * cs1;
      if (l.amp_en && l.sel1) cs2a = u1;
      if (l.dump2 && !previous.dump2 && l.amp_en && l.sel2) u2 = pole * u2 + b2a * cs2a + b2b * cs2b;
      if (l.hold_con && l.hold_trk) {
        held = u2;
        flipped = false;
      } else if (!l.hold_con && !l.hold_trk) {
        flipped = true;
      }
    }
    if (!l.dump1) cs1 = top;
    if (!l.dump2) cs2b = top;
    previous = l;
  }

  bool exhausted() const { return next_input >= inputs.size(); }

 private:
  double q = midcode, x1 = 0.0, reference = 0.0, f_cal = 0.0;
  double u1 = 0.0, u2 = 0.0, cs1 = 0.0, cs2a = 0.0, cs2b = 0.0, held = 0.0;
  bool flipped = true;
  Lines previous;
};

// REFERENCE SEQUENCER
// Written from the timing tables of the design notes: two synchroniser cycles after reset
// release, then five trim bits of a -Delta measurement (4 set-up cycles, 9 decisions) and a
// +Delta one (4 set-up cycles, 1 decision), three clear cycles, and 13-cycle conversions.
enum class Segment { sync, minus, plus, clear, convert };

class Reference {
 public:
  Lines out;

  void reset() {
    in_reset = true;
    edges = 0;
    out = Lines();
    decision = false;
    minus_code = 0;
    segment = Segment::sync;
    cycle = 0;
  }

  void release() { in_reset = false; }

  void rise(bool bypass, unsigned trim_in) {
    if (in_reset) return;
    const Segment before = segment;
    const int before_cycle = cycle;
    const int before_bit = trim_bit;
    edges++;
    locate();
    if (segment == Segment::sync) return;

    if (edges == 3) {
      search = !bypass;
      out.trim = bypass ? trim_in : 16;
      locate();
    }
    if (before == Segment::minus && before_cycle == 12) minus_code = out.dac_bit;
    if (before == Segment::plus && before_cycle == 4) {
      if (decision) out.trim &= ~(1u << before_bit);
      if (before_bit > 0) out.trim |= 1u << (before_bit - 1);
    }
    if (before == Segment::clear && before_cycle == clear_cycles - 1) out.cal_done = true;
    if (segment == Segment::minus && cycle == 0) out.dac_bit = midcode + 4;
    if (segment == Segment::plus && cycle == 0) out.dac_bit = midcode;
    if (segment == Segment::convert && cycle == 12) out.dout = out.dac_bit ^ 0x100u;
    lines(0);
  }

  void fall(bool cmp) {
    if (in_reset || segment == Segment::sync) return;
    const bool cal = segment == Segment::minus || segment == Segment::plus;
    if (cal && cycle == 1) out.dac_bit = segment == Segment::minus ? midcode : midcode + 4;
    if (cal && cycle == 2) out.dac_bit = midcode;
    if (segment == Segment::plus && cycle == 3) out.dac_bit = minus_code;
    if (segment == Segment::plus && cycle == 4) decision = cmp;
    if (segment == Segment::convert && cycle == 0) out.dac_bit = midcode;
    if (segment == Segment::minus && cycle >= 4) decide(cycle - 3, cmp);
    if (segment == Segment::convert && cycle >= 1 && cycle <= 9) decide(cycle, cmp);
    lines(1);
  }

 private:
  bool in_reset = true, search = true, decision = false;
  int edges = 0, cycle = 0;
  int trim_bit = 4;  // bit under search
  static constexpr int clear_cycles = 3;
  unsigned minus_code = 0;
  Segment segment = Segment::sync;

  void locate() {
    if (edges < 3) {
      segment = Segment::sync;
      cycle = edges;
      return;
    }
    int c = edges - 3;
    if (search) {
      for (int bit = 4; bit >= 0; bit--) {
        trim_bit = bit;
        if (c < 13) {
          segment = Segment::minus;
          cycle = c;
          return;
        }
        c -= 13;
        if (c < 5) {
          segment = Segment::plus;
          cycle = c;
          return;
        }
        c -= 5;
      }
    }
    if (c < clear_cycles) {
      segment = Segment::clear;
      cycle = c;
      return;
    }
    segment = Segment::convert;
    cycle = (c - clear_cycles) % 13;
  }

  // decision j tests bit 9 - j
  void decide(int j, bool cmp) {
    const unsigned tested = 1u << (9 - j);
    if (!cmp) out.dac_bit &= ~tested;
    if (j < 9) out.dac_bit |= tested >> 1;
  }

  void lines(int half) {
    const int m = cycle;
    const bool minus = segment == Segment::minus, plus = segment == Segment::plus;
    const bool cal = minus || plus, clear = segment == Segment::clear, convert = segment == Segment::convert;
    out.cal_open = cal;
    out.cal_tie = cal && m <= 1;
    out.tgt_step = cal && m >= 2;
    out.tgt_neg = minus;
    out.vg_rst = (cal && m == 0) || clear;
    out.amp_en = cal || clear || (convert && (m == 10 || m == 11));
    out.sel1 = cal || clear || (convert && m == 10);
    out.sel2 = clear || (convert && m == 11);
    out.dump1 = (cal && m >= 2) || (convert && m == 10);
    out.dump2 = convert && m == 11;
    // the hold is released on the falling edge of the last clear cycle and of cycle 11
    const bool held = (clear && (m < clear_cycles - 1 || half == 0)) || (convert && m == 11 && half == 0);
    out.hold_con = cal || held;
    out.hold_trk = (cal && m == 0) || held;
    out.dac_rst = (cal && (m == 0 || (m == 2 && half == 1))) || (convert && m == 0 && half == 0);
    out.dac_trk = convert && m == 0 && half == 0;
    const int last = minus ? 12 : 4;
    out.cmp_en = (cal && ((m == 3 && half == 1) || (m >= 4 && m < last) || (m == last && half == 0)))
              || (convert && ((m == 0 && half == 1) || (m >= 1 && m <= 8) || (m == 9 && half == 0)));
    out.dout_valid = convert && m == 12;
    out.trim_out = out.trim;
  }
};

// Only the first miss of each line in each scenario is listed, every miss is counted.
std::set<std::string> listed;

void compare(const char* name, unsigned value, unsigned expected, const std::string& scenario,
             const std::string& where) {
  checks++;
  if (value == expected) return;
  if (listed.insert(scenario + "/" + name).second)
    fail("%s%s: %s is %u, expected %u", scenario.c_str(), where.c_str(), name, value, expected);
  else
    failures++;
}

void compare_all(const Lines& dut, const Lines& ref, const std::string& scenario, const std::string& where) {
  compare("dac_bit", dut.dac_bit, ref.dac_bit, scenario, where);
  compare("dac_trk", dut.dac_trk, ref.dac_trk, scenario, where);
  compare("dac_rst", dut.dac_rst, ref.dac_rst, scenario, where);
  compare("cmp_en", dut.cmp_en, ref.cmp_en, scenario, where);
  compare("amp_en", dut.amp_en, ref.amp_en, scenario, where);
  compare("sel1", dut.sel1, ref.sel1, scenario, where);
  compare("sel2", dut.sel2, ref.sel2, scenario, where);
  compare("dump1", dut.dump1, ref.dump1, scenario, where);
  compare("dump2", dut.dump2, ref.dump2, scenario, where);
  compare("cal_open", dut.cal_open, ref.cal_open, scenario, where);
  compare("vg_rst", dut.vg_rst, ref.vg_rst, scenario, where);
  compare("hold_con", dut.hold_con, ref.hold_con, scenario, where);
  compare("hold_trk", dut.hold_trk, ref.hold_trk, scenario, where);
  compare("cal_tie", dut.cal_tie, ref.cal_tie, scenario, where);
  compare("tgt_step", dut.tgt_step, ref.tgt_step, scenario, where);
  compare("tgt_neg", dut.tgt_neg, ref.tgt_neg, scenario, where);
  compare("trim", dut.trim, ref.trim, scenario, where);
  compare("dout", dut.dout, ref.dout, scenario, where);
  compare("dout_valid", dut.dout_valid, ref.dout_valid, scenario, where);
  compare("cal_done", dut.cal_done, ref.cal_done, scenario, where);
  compare("trim_out", dut.trim_out, ref.trim_out, scenario, where);
}

// SCENARIOS
struct Scenario {
  std::string name;
  bool bypass = false;
  unsigned trim_in = 0;
  GainLaw law;
  double comparator_offset = 0.0;
  double amplifier_offset = 0.0;
  std::vector<double> inputs;
  bool release_high = false;  // reset released while the clock is high
  int abort_after = 0;        // cycles after release at which reset returns, 0 for a whole run
  bool dc = false;            // inputs are one DC level, judged on the mean code
};

std::vector<double> spread_inputs() {
  return {300.5, 17.25, 511.7, 0.3, 255.9, 256.1, 400.75, 128.5, 64.2, 447.6, 192.4, 320.45};
}

std::vector<double> dc_inputs(double level, int count) { return std::vector<double>(count, level); }

std::vector<Scenario> scenarios() {
  std::vector<Scenario> list;
  auto add = [&](const std::string& name, double scale, double exponent, double comparator, double amplifier,
                 std::vector<double> inputs, bool dc = false) {
    Scenario s;
    s.name = name;
    s.law.scale = scale;
    s.law.exponent = exponent;
    s.comparator_offset = comparator;
    s.amplifier_offset = amplifier;
    s.inputs = std::move(inputs);
    s.dc = dc;
    list.push_back(s);
  };

  // search near the nominal code, at both ends of the range and beyond them
  add("nominal, positive offset", 1.0, 1.0, 7.3, 1.5, spread_inputs());
  add("nominal, negative offset", 1.0, 1.0, -6.1, -2.5, dc_inputs(320.45, 52), true);
  add("gain high, slow and cold", 1.0 / 0.83, 1.0, -3.4, 0.8, spread_inputs());
  add("gain low, fast and hot", 0.77, 1.0, 4.6, -1.2, dc_inputs(180.6, 52), true);
  add("near code 0", 1.30, 1.0, 5.2, 0.0, spread_inputs());
  add("near code 31", 0.72, 1.0, -5.7, 3.0, spread_inputs());
  add("above the range", 1.45, 1.0, -8.0, 1.0, spread_inputs());
  add("below the range", 0.62, 1.0, 8.0, -1.0, spread_inputs());
  add("strong-inversion law", 0.98, 0.5, 2.9, 0.5, spread_inputs());
  add("law between", 0.90, 0.75, -2.2, -0.7, dc_inputs(97.35, 52), true);

  // bypass, with the pins moved after they were loaded
  for (unsigned word : {0u, 31u, 22u, 9u}) {
    Scenario s;
    s.name = "bypass " + std::to_string(word);
    s.bypass = true;
    s.trim_in = word;
    s.comparator_offset = word % 2 ? 3.1 : -3.1;
    s.inputs = spread_inputs();
    s.release_high = word == 22u;
    list.push_back(s);
  }

  // reset returning in the middle of a search, of a conversion and of the clear phase
  Scenario s;
  s.name = "reset inside the search";
  s.law.scale = 1.1;
  s.comparator_offset = 2.0;
  s.inputs = spread_inputs();
  s.abort_after = 47;
  list.push_back(s);
  s.name = "reset inside a conversion";
  s.abort_after = 100;
  s.release_high = true;
  list.push_back(s);
  s.name = "reset in the bypass clear phase";
  s.bypass = true;
  s.trim_in = 17;
  s.abort_after = 3;
  list.push_back(s);
  add("search after the resets", 1.0, 1.0, 0.4, 0.2, spread_inputs());
  return list;
}

// BENCH
class Bench {
 public:
  explicit Bench(VerilatedContext* context) : dut(new Vbowsar_ctrl(context)) {
    dut->clk = 0;
    dut->rst_n = 1;
    dut->cmp = 0;
    dut->trim_bypass = 0;
    dut->trim_in = 0;
    dut->eval();
  }

  ~Bench() { dut->final(); }

  // reset from power-up, with the flip-flops at random values
  void power_up() {
    dut->rst_n = 0;
    dut->eval();
    reference.reset();
    for (int i = 0; i < 2; i++) half(false, "power-up reset");
    for (int i = 0; i < 6; i++) half(true, "power-up reset");
  }

  void run(const Scenario& s) {
    analog.law = s.law;
    analog.comparator_offset = s.comparator_offset;
    analog.amplifier_offset = s.amplifier_offset;
    analog.inputs = s.inputs;
    analog.start(3.7);
    codes.clear();
    expected_codes.clear();
    first_decision = false;

    dut->trim_bypass = s.bypass;
    dut->trim_in = s.trim_in;
    if (s.release_high != static_cast<bool>(dut->clk)) half(true, s.name + ", reset");
    dut->rst_n = 1;
    dut->eval();
    reference.release();

    int done_cycle = -1;
    const int limit = s.abort_after ? s.abort_after : 96 + 13 * (static_cast<int>(s.inputs.size()) + 1) + 10;
    for (cycle = 1; cycle <= limit; cycle++) {
      for (int h = 0; h < 2; h++) {
        half(true, s.name);
        // pins moved after the load must not reach the trim
        if (cycle == 6) {
          dut->trim_in = ~s.trim_in & 31u;
          dut->trim_bypass = !s.bypass;
        }
        if (done_cycle < 0 && dut->cal_done) done_cycle = cycle;
      }
      if (!s.abort_after && analog.exhausted() && codes.size() == s.inputs.size()) break;
    }

    if (s.abort_after) {
      abort(s.name);
      return;
    }
    judge(s, done_cycle);
    abort(s.name + ", reset after the run");
  }

 private:
  std::unique_ptr<Vbowsar_ctrl> dut;
  Analog analog;
  Reference reference;
  int cycle = 0;
  bool first_decision = false;
  std::vector<unsigned> codes;
  std::vector<unsigned> expected_codes;

  // One clock edge: the comparator fires on the rising edge with the state before it, the
  // sequencer registers the decision on the falling edge.
  void half(bool released_checks, const std::string& name) {
    const bool rising = !dut->clk;
    const Lines before = read(*dut);
    if (rising) {
      const bool fire = before.cmp_en;
      const double seen = analog.comparator_input(before.dac_bit);
      dut->clk = 1;
      dut->eval();
      if (fire) {
        analog.cmp = seen > 0.0;
        if (first_decision && !before.cal_open) {
          expected_codes.push_back(ideal_code(seen + before.dac_bit));
          first_decision = false;
        }
      }
      dut->cmp = analog.cmp;
      dut->eval();
      reference.rise(dut->trim_bypass, dut->trim_in);
    } else {
      dut->clk = 0;
      dut->eval();
      reference.fall(analog.cmp);
    }
    const Lines now = read(*dut);
    if (now.dac_trk) first_decision = true;
    analog.settle(now);
    if (now.dout_valid && !before.dout_valid) codes.push_back(now.dout);
    if (released_checks)
      compare_all(now, reference.out, name, std::string(", cycle ") + std::to_string(cycle) + (rising ? " rise" : " fall"));
  }

  // reset returns between edges and clears every output at once
  void abort(const std::string& name) {
    half(true, name);
    dut->rst_n = 0;
    dut->eval();
    reference.reset();
    compare_all(read(*dut), reference.out, name, ", asynchronous reset");
    for (int i = 0; i < 4; i++) half(true, name + ", in reset");
  }

  // the SAR keeps every trial code below the comparator's view of the input
  static unsigned ideal_code(double level) {
    const double code = std::ceil(level) - 1.0;
    return static_cast<unsigned>(std::clamp(code, 0.0, 511.0));
  }

  void judge(const Scenario& s, int done_cycle) {
    const int expected_done = s.bypass ? 6 : 96;
    checks++;
    if (done_cycle != expected_done)
      fail("%s: cal_done after %d cycles, expected %d", s.name.c_str(), done_cycle, expected_done);

    const Lines now = read(*dut);
    const unsigned expected_trim = s.bypass ? s.trim_in : static_cast<unsigned>(s.law.nearest_code());
    if (!s.bypass) {
      checks++;
      if (!s.law.settles_on_nearest()) fail("%s: the gain law leaves the search two codes to end on", s.name.c_str());
    }
    checks++;
    if (now.trim_out != expected_trim)
      fail("%s: trim_out is %u, expected %u", s.name.c_str(), now.trim_out, expected_trim);
    std::printf("%s: trim %u (expected %u), cal_done after %d cycles\n", s.name.c_str(), now.trim_out,
                expected_trim, done_cycle);

    checks++;
    if (codes.size() != s.inputs.size() || expected_codes.size() != s.inputs.size()) {
      fail("%s: %zu valid codes and %zu conversions for %zu inputs", s.name.c_str(), codes.size(),
           expected_codes.size(), s.inputs.size());
      return;
    }
    for (size_t i = 0; i < codes.size(); i++) {
      checks++;
      if (codes[i] != (expected_codes[i] ^ 0x100u))
        fail("%s: conversion %zu gave dout %u, expected %u", s.name.c_str(), i, codes[i], expected_codes[i] ^ 0x100u);
    }

    // The loop's FIR NTF leaves about 0.01 of the quantization error and the comparator offset
    // in the mean, plus the ends of the window, so 50 conversions land within 0.2 LSB.
    if (s.dc) {
      double sum = 0.0;
      for (size_t i = 2; i < codes.size(); i++) {
        const int value = static_cast<int>(codes[i] ^ 0x100u) - midcode;
        sum += value;
      }
      const double mean = sum / static_cast<double>(codes.size() - 2);
      const double error = mean - (s.inputs[0] - midcode);
      checks++;
      if (std::fabs(error) > 0.2) fail("%s: mean code off the input by %.3f LSB", s.name.c_str(), error);
      std::printf("%s: mean code %.3f for an input of %.3f\n", s.name.c_str(), mean, s.inputs[0] - midcode);
    }
  }
};

}  // namespace

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  context->randReset(2);
  context->randSeed(7);
  {
    Bench bench(context.get());
    bench.power_up();
    for (const Scenario& s : scenarios()) bench.run(s);
  }
  if (failures > max_failure_lines) std::printf("%ld more failures not listed\n", failures - max_failure_lines);
  std::printf("failures = %ld\n", failures);
  std::printf("checks = %ld\n", checks);
  return 0;
}
