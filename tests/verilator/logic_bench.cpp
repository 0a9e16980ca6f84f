#include "Vhubrotor_logic.h"
#include "Vhubrotor_logic___024root.h"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double T_REF = 4e-9;
constexpr double F_TARGET = 4.0e9;
constexpr int SUBSTEPS = 8;
constexpr double WINDOW_S = 40e-12;
constexpr double LOCK_PPM = 100.0;

// The detector's decision settles about 1 ns after ref rises and holds until about 1 ns after the
// next rise, so it is presented two slices into the cycle.
constexpr int DECISION_SLICE = 2;

// DCO random walk of 0.63 ps a reference cycle, which is L(1 MHz) = -88 dBc/Hz at 4 GHz, the
// budget at ss. The reference and detector add 1 ps rms of white jitter at each sample.
constexpr double DCO_WALK_S = 0.63e-12;
constexpr double DETECTOR_JITTER_S = 1.0e-12;

// REGISTER MAP
enum Address {
  CTRL = 0x00, AMAX = 0x01, STEP = 0x02, KP = 0x03, KI = 0x04, COARSE = 0x05, FINE_PRESET = 0x06,
  FF_GAIN = 0x07, MON_WIN = 0x08, MON_COUNT_LO = 0x09, MON_COUNT_HI = 0x0A, STATUS = 0x0B, INTEG = 0x0C,
  FINE_GAIN = 0x0D, COARSE_STEP = 0x0E, A = 0x0F, KP_ACQ = 0x10, KI_ACQ = 0x11, ACQ_CYCLES = 0x12,
  KP_HZ = 0x13, KI_HZ = 0x14, KP_ACQ_HZ = 0x15, KI_ACQ_HZ = 0x16, FF_HZ = 0x17, SEQUENCE = 0x18
};

enum Control {
  DCO_EN = 1, LOOP_EN = 2, SPREAD_EN = 4, HOLD = 8, FF_EN = 16, CAL_EN = 32, ROT_UNLOCKED = 64, MON_GO = 128
};

enum State {
  OFF, RELEASE, WARM, RESTART, SETTLE, SEARCH, GAIN, SCALE, ACQUIRE, STEP_HOME, STEP_ESTIMATE, STEP_AWAY,
  STEP_BACK, LOCKED, FAIL, STATE_COUNT
};

const char* const STATE_NAMES[STATE_COUNT] = {
  "OFF", "RELEASE", "WARM", "RESTART", "SETTLE", "SEARCH", "GAIN", "SCALE", "ACQUIRE", "STEP_HOME",
  "STEP_ESTIMATE", "STEP_AWAY", "STEP_BACK", "LOCKED", "FAIL"
};

// BAND TABLES
// The DCO of every case is a table of each band's frequency at fine 0 and 127, with the period linear in the fine
// code between them, as the ring's is. The hop cases take the dco bench's tables, whose adjacent coarse steps differ
// as the transistor bank's do, most at its carries. The other cases take a table made from a line.
struct BandTable {
  std::string name;
  std::vector<double> low;      // Hz at fine 0
  std::vector<double> high;     // Hz at fine 127

  double frequency(int coarse, int fine) const {
    double period = 1.0 / low[coarse] + (1.0 / high[coarse] - 1.0 / low[coarse]) * fine / 127.0;
    return 1.0 / period;
  }
};

// DCO LINES
// The period is linear in both codes, as the ring's capacitive banks make it: the dco bench's fine law at tt lies
// within 0.03 LSB of a straight period line, and a band's step in period is the same at fine 0 and 127 to about
// half an LSB, where a straight frequency line is off by 1.4 LSB at mid-range. A line is given by the frequency
// at fine 0 of one band, the step to the next band and the fine LSB there, and scale moves every frequency alike.
// The tt line is the model fit of the loop bench at tt. The ss and ff lines take the fine LSB of the plan (2.56
// and 0.75 MHz) and a coarse step that leaves 5.1 and 1.7 coarse steps in the fine range.
struct DcoLine {
  std::string name;
  double f_band;
  int band;
  double step;
  double lsb;
  double scale = 1.0;

  double coarse_period() const { return 1.0 / f_band - 1.0 / (f_band + step); }
  double fine_period() const { return lsb / (f_band * f_band); }

  double frequency(int coarse, double fine) const {
    double period = 1.0 / f_band - coarse_period() * (coarse - band) - fine_period() * fine;
    return period > 0.0 ? scale / period : 1e12;
  }

  // A band step in fine codes, the same at every code and band
  double step_codes() const { return coarse_period() / fine_period(); }

  // The fine LSB that calibration measures, from fine 16 to 112
  double lsb_at(int coarse) const { return (frequency(coarse, 112) - frequency(coarse, 16)) / 96.0; }

  double code_for(int coarse, double f) const {
    return (1.0 / f_band - coarse_period() * (coarse - band) - scale / f) / fine_period();
  }

  BandTable table() const {
    BandTable result{name, {}, {}};
    for (int coarse = 0; coarse < 64; ++coarse) {
      result.low.push_back(frequency(coarse, 0));
      result.high.push_back(frequency(coarse, 127));
    }
    return result;
  }
};

const DcoLine LINE_TT{"tt", 3.887397490e9, 42, 68.58678e6, 1.467121e6};
const DcoLine LINE_SS{"ss", 3.872e9, 30, 64.0e6, 2.56e6};
const DcoLine LINE_FF{"ff", 3.9475e9, 52, 56.0e6, 0.75e6};

std::string case_folder = "tests/cases/logic";

// A missing or garbled table stops the bench with status 2: a check that can't run never passes.
BandTable read_bands(const std::string& corner) {
  std::string path = case_folder + "/dco_bands_" + corner + ".csv";
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  BandTable table{corner, {}, {}};
  std::string line;
  bool header = false;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    if (!header) {
      if (line != "band,f_fine0_ghz,f_fine127_ghz") throw std::runtime_error(path + ": unexpected header " + line);
      header = true;
      continue;
    }
    std::istringstream fields(line);
    std::string band, low, high, extra;
    if (!std::getline(fields, band, ',') || !std::getline(fields, low, ',') || !std::getline(fields, high, ',') ||
        std::getline(fields, extra, ','))
      throw std::runtime_error(path + ": garbled line " + line);
    std::size_t used_band = 0, used_low = 0, used_high = 0;
    int index = std::stoi(band, &used_band);
    double f_low = std::stod(low, &used_low) * 1e9;
    double f_high = std::stod(high, &used_high) * 1e9;
    if (used_band != band.size() || used_low != low.size() || used_high != high.size() ||
        index != int(table.low.size()) || !(f_low > 0.0) || !(f_high > f_low))
      throw std::runtime_error(path + ": garbled line " + line);
    table.low.push_back(f_low);
    table.high.push_back(f_high);
  }
  if (table.low.size() != 64) throw std::runtime_error(path + ": not 64 bands");
  return table;
}

enum class Mux { SINGLE, NONE, DOUBLE };

// BEHAVIOURAL LOOP
// One call of cycle() is one reference period. The DCO, mux, divider, counter and detector
// are advanced in SUBSTEPS slices so that every wrap of the ripple count is seen on mon_q[3].
class Loop {
 public:
  Loop(const DcoLine& line, unsigned seed, bool noise) : Loop(line.table(), seed, noise) {}

  Loop(BandTable dco_table, unsigned seed, bool noise)
      : table(std::move(dco_table)), random(seed), noisy(noise) {
    context = std::make_unique<VerilatedContext>();
    top = std::make_unique<Vhubrotor_logic>(context.get());
    top->clk_ref = 0;
    top->rst_n = 0;
    top->early = 0;
    top->mon_q = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;
    top->reg_we = 0;
    top->eval();
    cycle();
    cycle();
    top->rst_n = 1;
    cycle();
    cycle();
  }

  ~Loop() { top->final(); }

  double frequency() const {
    if (!top->dco_en) return 0.0;
    return std::max(table.frequency(top->coarse, top->fine) * (1.0 + drift_ratio), 0.5e9);
  }

  int state() const { return top->rootp->hubrotor_logic__DOT__sequencer__DOT__state; }
  int profile() const { return top->rootp->hubrotor_logic__DOT__a; }
  int integrator() const { return top->rootp->hubrotor_logic__DOT__integ; }

  void cycle() {
    top->clk_ref = 1;
    top->eval();

    double f = frequency();
    bool divider_running = top->div_rst_n && top->dco_en;
    if (!top->div_rst_n) mux = Mux::SINGLE;

    // The mux samples rot at tc, near the end of a divided period, and shortens the next period
    bool rotating = divider_running && rot_sampled;
    rot_sampled = divider_running && top->rot;
    double walk = noisy ? f * DCO_WALK_S * gaussian(random) : 0.0;
    rotations += top->rot;

    for (int slice = 0; slice < SUBSTEPS; ++slice) {
      if (slice == DECISION_SLICE) {
        top->early = decision;
        top->eval();
      }
      // The filter and the band register change on the falling edge, and the DCO follows at once
      if (slice == SUBSTEPS / 2) {
        top->clk_ref = 0;
        top->eval();
        f = frequency();
      }
      double advance = f * T_REF / SUBSTEPS + walk / SUBSTEPS;
      double before = dco_phase;
      dco_phase += advance;
      if (!divider_running) {
        mux_phase = 0.0;
      } else if (mux == Mux::SINGLE) {
        mux_phase += advance + (rotating ? 0.1 / SUBSTEPS : 0.0);
      } else if (mux == Mux::DOUBLE) {
        mux_phase += 2.0 * advance;
      }
      if (top->mon_clr) monitor_count = 0;
      else if (top->mon_en) monitor_count += long(std::floor(dco_phase)) - long(std::floor(before));
      top->mon_q = monitor_count & 15;
      top->eval();
    }

    // Divider high for mux counts 8 to 15, so a locked divider rises at 8 on the reference edge
    double wrapped = std::fmod(mux_phase, 16.0);
    phase_error = f > 0.0 && divider_running ? (wrapped - 8.0) / f : 0.0;
    double sample = mux_phase + (noisy ? f * DETECTOR_JITTER_S * gaussian(random) : 0.0);
    decision = divider_running && std::fmod(std::fmod(sample, 16.0) + 16.0, 16.0) >= 8.0;
    drift_ratio += drift_ratio_per_cycle;
    ++cycles;
    if (trace && state() != last_state) {
      std::printf("  trace %ld: %s, band %d, fine %d, integ %.2f, phase %.1f ps\n", cycles, STATE_NAMES[state()],
                  int(top->coarse), int(top->fine), integrator() / 256.0, phase_error * 1e12);
      last_state = state();
    }
    for (auto& watch : watches) watch();
  }

  void run(long count) {
    for (long i = 0; i < count; ++i) cycle();
  }

  template <typename Condition>
  bool run_until(Condition condition, long limit) {
    for (long i = 0; i < limit; ++i) {
      if (condition()) return true;
      cycle();
    }
    return condition();
  }

  void write(int address, int data) {
    top->reg_addr = address;
    top->reg_wdata = data;
    top->reg_we = 1;
    cycle();
    top->reg_we = 0;
  }

  int read(int address) {
    top->reg_addr = address;
    cycle();
    return top->reg_rdata;
  }

  void reset_pulse() {
    top->rst_n = 0;
    top->eval();
  }

  void release_reset() {
    top->rst_n = 1;
    cycle();
    cycle();
  }

  BandTable table;
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vhubrotor_logic> top;
  std::mt19937_64 random;
  std::normal_distribution<double> gaussian{0.0, 1.0};
  bool noisy;
  Mux mux = Mux::SINGLE;
  double drift_ratio = 0.0;           // every band scaled alike, as a temperature or supply drift
  double drift_ratio_per_cycle = 0.0;
  double dco_phase = 0.0;
  double mux_phase = 0.0;
  bool rot_sampled = false;
  long monitor_count = 0;
  double phase_error = 0.0;
  long rotations = 0;
  long cycles = 0;
  int decision = 0;             // taken at the coming reference edge
  std::vector<std::function<void()>> watches;
  int last_state = -1;
  static bool trace;
};

bool Loop::trace = false;

// CHECKS
int failures = 0;
int cases = 0;
int cal_fail_flagged = 0;

struct Case {
  std::string name;
  int misses = 0;

  explicit Case(std::string case_name) : name(std::move(case_name)) { ++cases; }

  void check(bool condition, const std::string& what) {
    if (!condition) {
      ++misses;
      ++failures;
      std::printf("  miss in %s: %s\n", name.c_str(), what.c_str());
    }
  }

  ~Case() { std::printf("case %s: %s\n", name.c_str(), misses ? "fail" : "pass"); }
};

std::string format(const char* pattern, double value) {
  char text[160];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// Phase error and mean frequency over a run, against a reference at 16 - 0.1 * density
struct Tracking {
  double worst_error = 0.0;
  double rms_error = 0.0;
  double ppm = 0.0;
  long lol_cycles = 0;
  long equal_run = 0;
};

Tracking track(Loop& loop, long count) {
  Tracking result;
  double start_phase = loop.dco_phase;
  long start_rotations = loop.rotations;
  long run = 0;
  int last = -1;
  for (long i = 0; i < count; ++i) {
    loop.cycle();
    result.worst_error = std::max(result.worst_error, std::fabs(loop.phase_error));
    result.rms_error += loop.phase_error * loop.phase_error;
    result.lol_cycles += loop.top->lol || !loop.top->lock;
    int decision = loop.top->early;
    run = decision == last ? run + 1 : 1;
    last = decision;
    result.equal_run = std::max(result.equal_run, run);
  }
  result.rms_error = std::sqrt(result.rms_error / count);
  double density = double(loop.rotations - start_rotations) / count;
  double expected = (16.0 - 0.1 * density) / T_REF;
  double measured = (loop.dco_phase - start_phase) / (count * T_REF);
  result.ppm = (measured / expected - 1.0) * 1e6;
  return result;
}

// SEQUENCES
void configure_cold_start(Loop& loop) {
  loop.write(ACQ_CYCLES, 4096);
}

bool cold_start(Loop& loop, int control, long limit = 40000) {
  configure_cold_start(loop);
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | control);
  return loop.run_until([&] { return loop.top->lock != 0; }, limit);
}

int nearest_band(const DcoLine& line, double target) {
  int best = 0;
  for (int band = 1; band < 64; ++band) {
    double here = line.frequency(band, 64);
    double there = line.frequency(best, 64);
    if (std::fabs(here - target) < std::fabs(there - target)) best = band;
  }
  return best;
}

void check_lock(Case& test, Loop& loop, long count) {
  Tracking run = track(loop, count);
  test.check(run.worst_error <= WINDOW_S, format("phase error reached %.1f ps", run.worst_error * 1e12));
  test.check(std::fabs(run.ppm) <= LOCK_PPM, format("mean frequency off by %.1f ppm", run.ppm));
  test.check(run.lol_cycles == 0, format("lock dropped or lol set for %.0f cycles", run.lol_cycles));
}

// CASES
void case_cold_start(const DcoLine& line) {
  Case test("cold start to lock, " + line.name + " line");
  Loop loop(line, 11, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted within 40000 cycles");
  if (!locked) return;
  std::printf("  %s: lock after %ld cycles\n", line.name.c_str(), loop.cycles);
  test.check(loop.top->cal_done && !loop.top->cal_fail, "cal_done low or cal_fail set in lock");
  test.check(int(loop.top->coarse) == nearest_band(line, F_TARGET),
             format("band %.0f is not the nearest", loop.top->coarse));

  double fine_gain = loop.read(FINE_GAIN) * 250e6 / 98304;
  double expected_lsb = line.lsb_at(loop.top->coarse);
  test.check(std::fabs(fine_gain / expected_lsb - 1.0) < 0.02, format("fine gain %.4g Hz", fine_gain));
  double step = loop.read(COARSE_STEP) / 256.0;
  double expected_step = line.step_codes();
  std::printf("  %s: fine LSB %.4f MHz (line %.4f), coarse step %.2f LSB (line %.2f)\n", line.name.c_str(),
              fine_gain / 1e6, expected_lsb / 1e6, step, expected_step);
  test.check(std::fabs(step - expected_step) < 1.0, format("coarse step off by %.2f LSB", step - expected_step));
  check_lock(test, loop, 4000);
}

void case_spread_start() {
  Case test("cold start with spread enabled");
  Loop loop(LINE_TT, 19, true);
  bool locked = cold_start(loop, SPREAD_EN);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  // The band is chosen for the centre of the spread, 3.990 GHz
  test.check(int(loop.top->coarse) == nearest_band(LINE_TT, 3.990e9),
             format("band %.0f is not the nearest to 3.990 GHz", loop.top->coarse));
  test.check(loop.profile() == 0, "A not zero at lock");
  check_lock(test, loop, 17000);
  test.check(loop.rotations > 0, "no rotation after lock");
}

void case_midway() {
  Case test("target midway between bands");
  DcoLine line = LINE_TT;
  // 4.000 GHz at fine 64 half way between bands 42 and 43
  line.scale = 2.0 * F_TARGET / (line.frequency(42, 64) + line.frequency(43, 64));
  Loop loop(line, 23, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  test.check(loop.top->coarse == 42 || loop.top->coarse == 43, format("band %.0f", loop.top->coarse));
  check_lock(test, loop, 4000);
}

// Target at 16 places across one coarse step of each line, with and without spread and the
// acquisition gear, and with noise off in some runs
void case_target_sweep() {
  Case test("cold start with the target across a coarse step");
  for (const DcoLine* base : {&LINE_TT, &LINE_SS, &LINE_FF}) {
    for (int place = 0; place < 16; ++place) {
      DcoLine line = *base;
      line.scale = 1.0 + line.step / line.f_band * place / 16.0;
      Loop loop(line, 200 + place, place % 4 != 1);
      int spread = place % 3 == 0 ? SPREAD_EN : 0;
      if (place % 5 != 2) loop.write(ACQ_CYCLES, 4096);
      loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | spread);
      std::string where = line.name + format(" line, place %.0f", place);
      bool locked = loop.run_until([&] { return loop.top->lock != 0; }, 80000);
      test.check(locked, "no lock, " + where);
      if (!locked) continue;
      double step = loop.read(COARSE_STEP) / 256.0;
      test.check(std::fabs(step - line.step_codes()) < 1.0, format("coarse step %.2f LSB, ", step) + where);
      Tracking run = track(loop, 2000);
      test.check(run.worst_error <= WINDOW_S && run.lol_cycles == 0, "not held in lock, " + where);
    }
  }
}

void case_calibration_failure() {
  Case test("calibration that cannot succeed");
  DcoLine line = LINE_TT;
  // The whole range stays below 3.8 GHz
  line.scale = 0.4;
  Loop loop(line, 5, true);
  configure_cold_start(loop);
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN);
  long lock_cycles = 0;
  loop.watches.push_back([&] { lock_cycles += loop.top->lock; });
  loop.run(20000);
  bool flagged = loop.top->cal_fail && !loop.top->cal_done;
  test.check(flagged, "cal_fail not set");
  test.check(lock_cycles == 0, "lock asserted");
  test.check(loop.state() == FAIL, "sequencer not in FAIL");
  test.check(loop.top->coarse == 63, format("loop not left at the nearest band (%.0f)", loop.top->coarse));
  test.check(loop.top->fine == 64, "fine not held at mid-range");
  int status = loop.read(STATUS);
  test.check((status & 0x9) == 0x8, "STATUS does not read cal_fail without lock");
  cal_fail_flagged = flagged && lock_cycles == 0 && test.misses == 0;
}

void case_noise() {
  Case test("DCO noise, 20000 cycles in lock");
  Loop loop(LINE_TT, 31, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  Tracking run = track(loop, 20000);
  std::printf("  noise: phase error %.1f ps rms, %.1f ps worst, longest equal run %ld, %.1f ppm\n",
              run.rms_error * 1e12, run.worst_error * 1e12, run.equal_run, run.ppm);
  test.check(run.lol_cycles == 0, "false loss of lock");
  test.check(run.worst_error <= WINDOW_S, "phase error outside the window");
  test.check(run.equal_run >= 32, "no run of 32 equal decisions, the noise is too weak for this case");
}

void case_profile() {
  Case test("profile through A = 0 and both turn-arounds");
  Loop loop(LINE_TT, 41, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  test.check(loop.profile() == 0, "A not zero at lock");
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | SPREAD_EN);
  int peaks = 0, zeros = 0, last = 0, direction = 1;
  double worst = 0.0;
  long lost = 0;
  for (int i = 0; i < 17000; ++i) {
    loop.cycle();
    int a = loop.profile();
    if (a < last && direction > 0) { ++peaks; direction = -1; test.check(last == 800, "turn below A_max"); }
    if (a > last && direction < 0) { ++zeros; direction = 1; test.check(last == 0, "turn above 0"); }
    last = a;
    worst = std::max(worst, std::fabs(loop.phase_error));
    lost += !loop.top->lock;
  }
  test.check(peaks >= 2 && zeros >= 1, "profile did not pass both turn-arounds");
  test.check(worst <= WINDOW_S, format("phase error reached %.1f ps", worst * 1e12));
  test.check(lost == 0, "lock dropped during the profile");

  // Spread off: A runs down to zero and rot stops after it
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN);
  bool rot_after_zero = false;
  bool zero_seen = false;
  for (int i = 0; i < 5000; ++i) {
    loop.cycle();
    if (zero_seen && loop.top->rot) rot_after_zero = true;
    if (loop.profile() == 0) zero_seen = true;
  }
  test.check(zero_seen && !rot_after_zero, "rot after A reached zero");
}

void case_hold() {
  Case test("hold entry and exit at full depth");
  Loop loop(LINE_TT, 53, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | HOLD);
  loop.cycle();
  test.check(loop.profile() == 800, "A not at A_max one cycle after the write");
  Tracking held = track(loop, 6000);
  test.check(held.worst_error <= WINDOW_S, format("phase error in hold %.1f ps", held.worst_error * 1e12));
  test.check(std::fabs(held.ppm) <= LOCK_PPM, format("frequency in hold off by %.1f ppm", held.ppm));
  test.check(held.lol_cycles == 0, "lock lost in hold");
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN);
  Tracking released = track(loop, 6000);
  test.check(released.worst_error <= WINDOW_S, format("phase error on exit %.1f ps", released.worst_error * 1e12));
  test.check(released.lol_cycles == 0, "lock lost on exit");
  test.check(loop.profile() == 0, "A not back at zero");
}

// Hold entered from A = 0 after a spread run, with the accumulator left at each of ten values. Noise is off so
// that one entry shows the step. Over the first two rotation patterns after the feed-forward lands, the mean
// phase error must stay within 2.5 ps of its mean before the write, half the 5 ps by which the accumulator's
// state moves it at A = 800.
void case_hold_from_rest() {
  Case test("hold entry from rest after a spread run");
  constexpr int BEFORE = 20;
  constexpr int FIRST = 3;          // edges after the write before the whole feed-forward and a rotation show
  constexpr int PATTERNS = 10;
  double worst = 0.0;
  for (int left = 0; left < 1000; left += 100) {
    Loop loop(LINE_TT, 59, false);
    bool locked = cold_start(loop, 0);
    test.check(locked, "lock not asserted");
    if (!locked) return;
    loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | SPREAD_EN);
    loop.run(2000);
    loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN);
    bool rested = loop.run_until([&] { return loop.profile() == 0; }, 5000);
    test.check(rested, "A did not run down to zero");
    loop.run(1000);

    // The run leaves the accumulator wherever the profile ended, so each value is set in turn
    loop.top->rootp->hubrotor_logic__DOT__modulator__DOT__phase = left;
    double before = 0.0;
    for (int i = 0; i < BEFORE; ++i) {
      loop.cycle();
      before += loop.phase_error / BEFORE;
    }
    loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | HOLD);
    double after = 0.0;
    for (int i = 0; i < FIRST + PATTERNS; ++i) {
      loop.cycle();
      if (i >= FIRST) after += loop.phase_error / PATTERNS;
    }
    double step = after - before;
    if (std::fabs(step) > std::fabs(worst)) worst = step;
    test.check(std::fabs(step) <= 2.5e-12,
               format("entry step %.2f ps", step * 1e12) + format(" with the accumulator left at %.0f", left));
    test.check(loop.top->lock && !loop.top->lol, format("lock lost at entry from %.0f", left));
  }
  std::printf("  hold from rest: largest entry step %.2f ps over ten accumulator values\n", worst * 1e12);
}

void case_band_hop() {
  Case test("forced band hop with spread on");
  Loop loop(LINE_TT, 61, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | SPREAD_EN);
  int band = loop.top->coarse;
  double step_lsb = loop.read(COARSE_STEP) / 256.0;
  // The ring slows by one coarse step over 60000 cycles, as a temperature drift would
  loop.drift_ratio_per_cycle = -LINE_TT.step / LINE_TT.f_band / 60000.0;
  int hops = 0, last_band = band;
  double worst = 0.0, reload = 0.0;
  long lost = 0;
  int integ_before = loop.integrator();
  for (int i = 0; i < 70000; ++i) {
    loop.cycle();
    if (int(loop.top->coarse) != last_band) {
      ++hops;
      reload = (loop.integrator() - integ_before) / 256.0;
      last_band = loop.top->coarse;
    }
    integ_before = loop.integrator();
    worst = std::max(worst, std::fabs(loop.phase_error));
    lost += !loop.top->lock;
  }
  std::printf("  hop: %d hops, band %d to %d, reload %.2f LSB against a step of %.2f\n", hops, band, last_band,
              reload, step_lsb);
  test.check(hops == 1 && last_band == band + 1, "expected exactly one hop up");
  test.check(std::fabs(std::fabs(reload) - step_lsb) < 1.0, "reload not one coarse step");
  test.check(worst <= WINDOW_S, format("phase error reached %.1f ps", worst * 1e12));
  test.check(lost == 0, "lock lost across the hop");
}

// BAND HOPS ON THE TRANSISTOR BAND TABLES
// Cold start at the reset values but ACQ_CYCLES, spread off, with 4.000 GHz placed at fine 46 or 82 of the band
// that serves it, so that the operating point lies on either side of mid-range. Every band is then scaled alike
// until the loop hops once, up (the ring slows) or down. The approach runs fast up to 0.4 MHz short of the hop
// threshold and the last part at 300 ppm/ms, as a warm-up or a supply drift does; the drift rate plays no part in
// the reload. Loss-of-lock events and the phase error after the hop are figures of their own.
constexpr int HOP_ACQ_CYCLES = 2048;
constexpr double HOP_FAST_PER_CYCLE = 0.375e-6;            // 1.5 kHz a cycle, under the tracking Ki of 3.6 kHz
constexpr double HOP_SLOW_PER_CYCLE = 300e-6 / 250e3;      // 300 ppm/ms
constexpr double HOP_MARGIN_HZ = 0.4e6;
constexpr double HOP_HIGH_LSB = 115.2;                     // outer 10 % of the integrator
constexpr double HOP_LOW_LSB = 12.8;
constexpr long HOP_AFTER_CYCLES = 20000;

struct HopTotals {
  long losses = 0;
  double worst_error = 0.0;
  double worst_run_error = 0.0;
  int runs = 0;
};

HopTotals hop_totals;

// A copy of the table whose steps either side of band scale by (1 + above) and (1 + below), in frequency ratio
// at fine 64; the bands beyond keep their own steps.
BandTable stretched(const BandTable& table, int band, double above, double below) {
  BandTable result = table;
  result.name += format(" with steps %+.0f %%", above * 100) + format(" above and %+.0f %% below", below * 100);
  double ratio_above = table.frequency(band + 1, 64) / table.frequency(band, 64);
  double ratio_below = table.frequency(band, 64) / table.frequency(band - 1, 64);
  double scale_above = (1.0 + (ratio_above - 1.0) * (1.0 + above)) / ratio_above;
  double scale_below = ratio_below / (1.0 + (ratio_below - 1.0) * (1.0 + below));
  for (int b = 0; b < 64; ++b) {
    double scale = b > band ? scale_above : b < band ? scale_below : 1.0;
    result.low[b] *= scale;
    result.high[b] *= scale;
  }
  return result;
}

// The band whose code `fine` lies nearest 4.000 GHz, and the scaling that puts 4.000 GHz exactly there
std::pair<int, double> placement(const BandTable& table, int fine) {
  int best = 1;
  for (int b = 1; b < 63; ++b)
    if (std::fabs(table.frequency(b, fine) - F_TARGET) < std::fabs(table.frequency(best, fine) - F_TARGET)) best = b;
  return {best, F_TARGET / table.frequency(best, fine) - 1.0};
}

// Cold start on the table with 4.000 GHz at fine, and a count of every fall of lock or rise of lol from lock on
bool hop_start(Loop& loop, int fine, long& losses) {
  loop.drift_ratio = placement(loop.table, fine).second;
  loop.write(ACQ_CYCLES, HOP_ACQ_CYCLES);
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN);
  if (!loop.run_until([&] { return loop.top->lock != 0; }, 60000)) return false;
  loop.watches.push_back([&loop, &losses, held = true]() mutable {
    bool now = loop.top->lock && !loop.top->lol;
    if (held && !now) ++losses;
    held = now;
  });
  return true;
}

// Fast drift until the integrator is 0.4 MHz short of the hop threshold of band, then the slow rate
bool approach_hop(Loop& loop, int band, int direction, double slow_per_cycle) {
  double lsb = (loop.table.frequency(band, 127) - loop.table.frequency(band, 0)) / 127.0;
  double threshold = direction > 0 ? HOP_HIGH_LSB - HOP_MARGIN_HZ / lsb : HOP_LOW_LSB + HOP_MARGIN_HZ / lsb;
  loop.drift_ratio_per_cycle = -direction * HOP_FAST_PER_CYCLE;
  bool near = loop.run_until([&] {
    double integ = loop.integrator() / 256.0;
    return direction > 0 ? integ >= threshold : integ <= threshold;
  }, 400000);
  loop.drift_ratio_per_cycle = -direction * slow_per_cycle;
  return near;
}

void run_hop(Case& test, const BandTable& table, int fine, int direction, unsigned seed) {
  std::string where = table.name + format(", 4 GHz at fine %.0f, hop ", fine) + (direction > 0 ? "up" : "down");
  Loop loop(table, seed, true);
  long losses = 0;
  bool locked = hop_start(loop, fine, losses);
  test.check(locked, "no lock, " + where);
  if (!locked) return;
  int chosen = loop.top->coarse;
  bool near = approach_hop(loop, chosen, direction, HOP_SLOW_PER_CYCLE);
  test.check(near, "integrator never reached the hop threshold, " + where);

  int before = loop.integrator();
  bool hopped = loop.run_until([&] {
    if (int(loop.top->coarse) != chosen) return true;
    before = loop.integrator();
    return false;
  }, 400000);
  test.check(hopped && int(loop.top->coarse) == chosen + direction, "no hop, " + where);
  if (!hopped) return;
  int reload = loop.integrator();

  double worst = 0.0, settled = 0.0;
  for (long i = 0; i < HOP_AFTER_CYCLES; ++i) {
    loop.cycle();
    worst = std::max(worst, std::fabs(loop.phase_error));
    if (i >= HOP_AFTER_CYCLES - 4096) settled += loop.integrator() / 4096.0;
  }
  test.check(int(loop.top->coarse) == chosen + direction, "more than one hop, " + where);
  double reload_error = (reload - settled) / 256.0;
  std::printf("  %s: band %d to %d, integrator %.2f to %.2f, settled %.2f, reload error %.2f LSB, "
              "worst phase error %.1f ps, %ld lock losses\n", where.c_str(), chosen, chosen + direction,
              before / 256.0, reload / 256.0, settled / 256.0, reload_error, worst * 1e12, losses);
  hop_totals.losses += losses;
  hop_totals.worst_error = std::max(hop_totals.worst_error, worst);
  ++hop_totals.runs;
}

std::vector<BandTable> band_tables;

void case_hop_tables() {
  Case test("band hops on the transistor band tables");
  unsigned seed = 400;
  for (const BandTable& table : band_tables) {
    for (int fine : {46, 82}) {
      int band = placement(table, fine).first;
      BandTable uneven = fine < 64 ? stretched(table, band, 0.10, -0.08) : stretched(table, band, -0.08, 0.10);
      for (int direction : {1, -1}) {
        run_hop(test, table, fine, direction, seed++);
        run_hop(test, uneven, fine, direction, seed++);
      }
    }
  }
  test.check(hop_totals.runs == 24, format("%.0f of 24 hop runs finished", hop_totals.runs));
}

// Eight hops in a row each way from a cold start at mid-range, on each corner's table. Each approach runs fast up
// to 0.4 MHz short of the hop threshold, and the last part and the 3000 cycles after the hop at 60 Hz a cycle,
// which moves the step learned after the hop by under 0.03 LSB. Carries that calibration did not measure are
// crossed here for the first time.
constexpr int HOP_RUN_HOPS = 8;
constexpr double HOP_RUN_SLOW_PER_CYCLE = 0.015e-6;        // 60 Hz a cycle
constexpr long HOP_RUN_AFTER_CYCLES = 3000;

void case_hop_runs() {
  Case test("band hops in a row on the transistor band tables");
  unsigned seed = 500;
  for (const BandTable& table : band_tables) {
    for (int direction : {1, -1}) {
      std::string where = table.name + (direction > 0 ? ", hops up" : ", hops down");
      Loop loop(table, seed++, true);
      long losses = 0;
      bool locked = hop_start(loop, 64, losses);
      test.check(locked, "no lock, " + where);
      if (!locked) continue;

      int band = loop.top->coarse;
      int hops = 0;
      double worst = 0.0;
      std::string excursions;
      while (hops < HOP_RUN_HOPS && band + direction > 0 && band + direction < 63) {
        bool near = approach_hop(loop, band, direction, HOP_RUN_SLOW_PER_CYCLE);
        bool hopped = near && loop.run_until([&] { return int(loop.top->coarse) != band; }, 400000);
        test.check(hopped && int(loop.top->coarse) == band + direction,
                   format("no hop from band %.0f, ", band) + where);
        if (!hopped) break;
        int lower = direction > 0 ? band : band - 1;
        int carry = 0;
        while (lower & (1 << carry)) ++carry;
        band = loop.top->coarse;
        ++hops;
        double after = 0.0;
        for (long i = 0; i < HOP_RUN_AFTER_CYCLES; ++i) {
          loop.cycle();
          after = std::max(after, std::fabs(loop.phase_error));
        }
        worst = std::max(worst, after);
        excursions += format(" %.0f", band) + format(" (carry %.0f", carry) + format(", %.1f ps)", after * 1e12);
      }
      test.check(hops == HOP_RUN_HOPS || band == 1 || band == 62, format("only %.0f hops, ", hops) + where);
      std::printf("  %s:%s, %ld lock losses\n", where.c_str(), excursions.c_str(), losses);
      hop_totals.losses += losses;
      hop_totals.worst_run_error = std::max(hop_totals.worst_run_error, worst);
    }
  }
}

void case_disable() {
  Case test("DCO disable and re-enable with the pointer corrupted");
  Loop loop(LINE_TT, 71, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  long high_while_off = 0;
  loop.watches.push_back([&] { high_while_off += !loop.top->dco_en && loop.top->div_rst_n; });
  loop.write(CTRL, LOOP_EN | FF_EN | CAL_EN);
  loop.run(200);
  test.check(!loop.top->dco_en && !loop.top->div_rst_n && !loop.top->lock, "DCO, divider or lock left on");
  loop.mux = Mux::NONE;
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN);
  loop.run_until([&] { return loop.top->dco_en != 0; }, 10);
  long release = 0;
  loop.run_until([&] { return loop.top->div_rst_n != 0 || ++release > 10; }, 20);
  test.check(release == 4, format("divider released %.0f cycles after dco_en", release));
  test.check(loop.mux == Mux::SINGLE, "mux pointer not restored");
  bool relocked = loop.run_until([&] { return loop.top->lock != 0; }, 40000);
  test.check(relocked, "no lock after re-enable");
  test.check(high_while_off == 0, "div_rst_n high while dco_en low");
  if (relocked) check_lock(test, loop, 2000);
}

void case_stuck_mux() {
  Case test("mux with no enable recovered through loss of lock");
  Loop loop(LINE_TT, 83, true);
  bool locked = cold_start(loop, 0);
  test.check(locked, "lock not asserted");
  if (!locked) return;
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN | CAL_EN | SPREAD_EN);
  loop.run(500);
  loop.mux = Mux::NONE;
  long run = 0;
  int last = -1;
  bool lost = loop.run_until([&] {
    run = loop.top->early == last ? run + 1 : 1;
    last = loop.top->early;
    return loop.top->lol != 0;
  }, 3000);
  test.check(lost, "loss of lock not flagged");
  // The stopped divider gives equal decisions from here on. The monitor window can flag the loss
  // first, because the integrator runs away at the acquisition gain, but 32 equal decisions never do.
  test.check(run > 32, format("loss flagged after %.0f equal decisions", run));
  // lock and rot are registered from the sequencer state, so they fall one cycle after lol rises
  loop.cycle();
  test.check(!loop.top->rot && !loop.top->lock, "rot or lock still high a cycle after the loss");
  long pulse = 0;
  loop.run_until([&] { pulse += !loop.top->div_rst_n; return pulse > 0 && loop.top->div_rst_n; }, 100);
  test.check(pulse >= 1 && loop.top->dco_en, "no div_rst_n pulse with the DCO running");
  test.check(loop.mux == Mux::SINGLE, "mux not recovered");
  bool relocked = loop.run_until([&] { return loop.top->lock != 0; }, 40000);
  test.check(relocked, "no lock after recalibration");
  test.check(!loop.top->lol, "lol still set after lock");
  if (relocked) check_lock(test, loop, 2000);
}

void case_warm_start() {
  Case test("warm start from COARSE and FINE_PRESET");
  Loop loop(LINE_TT, 97, true);
  double preset = LINE_TT.code_for(LINE_TT.band, F_TARGET);
  double lsb = LINE_TT.lsb_at(LINE_TT.band);
  loop.write(COARSE, LINE_TT.band);
  loop.write(FINE_PRESET, int(std::lround(preset * 256)));
  loop.write(KP_ACQ, int(std::lround(1e6 / lsb * 256)));
  loop.write(KI_ACQ, int(std::lround(60e3 / lsb * 65536)));
  loop.write(ACQ_CYCLES, 4096);
  loop.write(KP, int(std::lround(180e3 / lsb * 256)));
  loop.write(KI, int(std::lround(3.6e3 / lsb * 65536)));
  loop.write(CTRL, DCO_EN | LOOP_EN | FF_EN);
  loop.run(5);
  test.check(loop.top->coarse == LINE_TT.band, "band not taken from COARSE");
  bool locked = loop.run_until([&] { return loop.top->lock != 0; }, 20000);
  test.check(locked, "no lock");
  test.check(loop.state() == WARM && !loop.top->cal_done, "not a warm start");
  if (locked) check_lock(test, loop, 4000);
}

void case_reset_states() {
  Case test("reset in every sequencer state");
  for (int target = 0; target < STATE_COUNT; ++target) {
    DcoLine line = LINE_TT;
    if (target == FAIL) line.scale = 0.4;
    Loop loop(line, 100 + target, true);
    configure_cold_start(loop);
    bool found = loop.state() == OFF;
    if (target != OFF) {
      loop.write(CTRL, target == WARM ? DCO_EN | LOOP_EN : DCO_EN | LOOP_EN | CAL_EN);
      if (target == RESTART) {
        loop.run_until([&] { return loop.state() == LOCKED; }, 60000);
        loop.mux = Mux::NONE;
      }
      found = loop.run_until([&] { return loop.state() == target; }, 60000);
    }
    test.check(found, std::string("state ") + STATE_NAMES[target] + " not reached");
    if (!found) continue;
    loop.reset_pulse();
    bool cleared = !loop.top->dco_en && !loop.top->div_rst_n && !loop.top->rot && !loop.top->lock &&
                   !loop.top->lol && !loop.top->cal_done && !loop.top->cal_fail && !loop.top->mon_en &&
                   !loop.top->mon_clr && loop.top->coarse == 32 && loop.top->fine == 0;
    test.check(cleared, std::string("outputs not at reset values after reset in ") + STATE_NAMES[target]);
    loop.release_reset();
    test.check(loop.state() == OFF && loop.read(CTRL) == 0, std::string("not idle after reset in ") +
               STATE_NAMES[target]);
    if (target == LOCKED) {
      bool locked = cold_start(loop, 0);
      test.check(locked, "no lock after a reset in LOCKED");
    }
  }
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  for (int i = 1; i < argc; ++i) {
    std::string argument = argv[i];
    if (argument == "trace") Loop::trace = true;
    else if (argument == "--cases" && i + 1 < argc) case_folder = argv[++i];
    else {
      std::fprintf(stderr, "usage: hubrotor_logic_bench [trace] [--cases FOLDER]\n");
      return 2;
    }
  }
  try {
    for (const char* corner : {"tt", "ss", "ff"}) band_tables.push_back(read_bands(corner));
  } catch (const std::exception& error) {
    std::fprintf(stderr, "band tables: %s\n", error.what());
    return 2;
  }

  case_cold_start(LINE_TT);
  case_cold_start(LINE_SS);
  case_cold_start(LINE_FF);
  case_warm_start();
  case_spread_start();
  case_midway();
  case_target_sweep();
  case_calibration_failure();
  case_noise();
  case_profile();
  case_hold();
  case_hold_from_rest();
  case_band_hop();
  case_hop_tables();
  case_hop_runs();
  case_disable();
  case_stuck_mux();
  case_reset_states();

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  std::printf("cal_fail_flagged = %d\n", cal_fail_flagged);
  std::printf("hop_lock_losses = %ld\n", hop_totals.losses);
  std::printf("hop_phase_error_max_ps = %.2f\n", hop_totals.worst_error * 1e12);
  std::printf("hop_run_phase_error_max_ps = %.2f\n", hop_totals.worst_run_error * 1e12);
  return failures == 0 ? 0 : 1;
}
