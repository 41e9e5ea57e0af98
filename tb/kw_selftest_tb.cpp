// Self-checking testbench of kw_selftest: the RTL against a behavioural model, with a model of the receive chain on DOUT

#include <cstdint>
#include <cstdio>
#include <fstream>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vkw_selftest.h"
#include "verilated.h"

#include "selftest_prbs_words.h"

namespace {

// Comparator decision at the last clock of a bit, held one cycle by the SR latch.
constexpr int LATENCY_CLOCKS = 4;
constexpr int GUARD_CLOCKS = 4;
constexpr int SYNC_CLOCKS = 2;
constexpr int BITS = 16;
constexpr int CLOCKS_PER_BIT = 4;
constexpr int FRAME_BITS = 6;

int failures = 0;
int messages = 0;

void fail(const std::string& text) {
    ++failures;
    if (++messages <= 40) std::printf("FAIL %s\n", text.c_str());
}

void check(bool good, const std::string& text) {
    if (!good) fail(text);
}

// PRBS x^16 + x^14 + x^13 + x^11 + 1, each new feedback bit is the one sent
class Prbs {
  public:
    explicit Prbs(uint16_t seed) : state(seed) {}

    int next() {
        int bit = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1;
        state = static_cast<uint16_t>((state >> 1) | (bit << 15));
        return bit;
    }

  private:
    uint16_t state;
};

std::vector<int> word_bits(uint16_t word) {
    std::vector<int> bits;
    for (int i = 15; i >= 0; --i) bits.push_back((word >> i) & 1);
    return bits;
}

struct Outputs {
    int att_on = 0, test = 0, done = 0, pass = 0, err = 0;
};

// Behavioural model, one call a rising CLK edge with the inputs seen at it
class Model {
  public:
    enum class Mode { Idle, Waiting, Running, Reporting, Done };

    Model() {
        Prbs prbs(PRBS_SEED);
        for (int i = 0; i < BITS; ++i) sequence.push_back(prbs.next());
        reset();
    }

    void reset() {
        reset_edges = 0;
        enable_seen.assign(SYNC_CLOCKS, 0);
        zero_seen.assign(SYNC_CLOCKS, 1);
        mode = Mode::Idle;
        out = Outputs();
    }

    void edge(int reset_n, int st_en, int zero, int dout) {
        if (!reset_n) {
            reset();
            return;
        }

        // two edges to release the reset, then two for each synchronizer
        if (reset_edges < 2) {
            ++reset_edges;
            return;
        }
        int enable = enable_seen.front();
        int zeroing = zero_seen.front();
        enable_seen.erase(enable_seen.begin());
        zero_seen.erase(zero_seen.begin());
        enable_seen.push_back(st_en);
        zero_seen.push_back(zero);

        if (!enable) {
            mode = Mode::Idle;
            out = Outputs();
            return;
        }

        switch (mode) {
        case Mode::Idle:
            mode = Mode::Waiting;
            quiet = 0;
            out.test = 1;
            break;

        case Mode::Waiting:
            if (zeroing) {
                quiet = 0;
            } else if (quiet == GUARD_CLOCKS) {
                mode = Mode::Running;
                clock = 0;
                errors = 0;
                out.att_on = sequence[0];
            } else {
                ++quiet;
            }
            break;

        case Mode::Running:
            if (zeroing) {
                mode = Mode::Waiting;
                quiet = 0;
                out.att_on = 0;
                break;
            }
            ++clock;
            if (clock % CLOCKS_PER_BIT == 0 && clock / CLOCKS_PER_BIT < BITS)
                out.att_on = sequence[clock / CLOCKS_PER_BIT];
            else if (clock == BITS * CLOCKS_PER_BIT)
                out.att_on = 0;
            if (clock >= LATENCY_CLOCKS && (clock - LATENCY_CLOCKS) % CLOCKS_PER_BIT == 0) {
                int bit = (clock - LATENCY_CLOCKS) / CLOCKS_PER_BIT;
                if (dout != sequence[bit]) ++errors;
                if (bit == BITS - 1) {
                    mode = Mode::Reporting;
                    clock = 0;
                    frame.assign(1, 1);
                    for (int i = FRAME_BITS - 2; i >= 0; --i) frame.push_back((errors >> i) & 1);
                    out.err = 1;
                }
            }
            break;

        case Mode::Reporting:
            ++clock;
            if (clock == FRAME_BITS * CLOCKS_PER_BIT) {
                mode = Mode::Done;
                out.err = 0;
                out.done = 1;
                out.pass = errors == 0;
            } else {
                out.err = frame[clock / CLOCKS_PER_BIT];
            }
            break;

        case Mode::Done:
            break;
        }
    }

    // clocks since the first bit went out, while running
    bool running(int& since) const {
        since = clock;
        return mode == Mode::Running;
    }

    Outputs out;
    std::vector<int> sequence;

  private:
    int reset_edges = 0;
    std::vector<int> enable_seen, zero_seen;
    Mode mode = Mode::Idle;
    int quiet = 0, clock = 0, errors = 0;
    std::vector<int> frame;
};

// The comparator trusts the tone level only once ATT_ON has held it for three
// cycles and does not change at the edge itself. Every other decision is random.
class Chain {
  public:
    Chain() : random(12345) {}

    int decide(const std::vector<int>& att_history, int att_now) {
        size_t n = att_history.size();
        bool settled = n >= 3 && att_history[n - 1] == att_history[n - 2] && att_history[n - 2] == att_history[n - 3] &&
                       att_now == att_history[n - 1];
        if (settled) return att_history[n - 1];
        return static_cast<int>(random() & 1);
    }

  private:
    std::mt19937 random;
};

class Bench {
  public:
    explicit Bench(const std::string& name) : name(name), top(new Vkw_selftest) {
        top->CLK = 0;
        top->RST_N = 0;
        top->ST_EN = 0;
        top->ZERO = 1;
        top->DOUT = 0;
        top->eval();
        compare_now("reset");
    }

    ~Bench() { top->final(); }

    void set_reset(int value) {
        top->RST_N = value;
        top->eval();
        if (!value) {
            model.reset();
            compare_now("reset asserted");
        }
    }

    void cycle() {
        top->CLK = 0;
        top->eval();

        int dout = top->DOUT;
        int att_before = top->ATT_ON;
        top->CLK = 1;
        top->eval();
        model.edge(top->RST_N, top->ST_EN, top->ZERO, dout);
        ++edge;
        compare_now("edge " + std::to_string(edge));

        // decision at this edge, on DOUT until the next one
        att_history.push_back(att_before);
        int decision = chain.decide(att_history, top->ATT_ON);
        int since;
        if (model.running(since) && since % CLOCKS_PER_BIT == CLOCKS_PER_BIT - 1) {
            int bit = since / CLOCKS_PER_BIT;
            if ((error_mask >> bit) & 1) decision ^= 1;
            if (bit == 0) run_start = edge - since;
        }
        top->DOUT = decision;

        // the tone is never on without TEST, nor long after ZERO rose
        zero_history.push_back(top->ZERO);
        size_t n = zero_history.size();
        bool zeroing = n > SYNC_CLOCKS && zero_history[n - 1] && zero_history[n - 2] && zero_history[n - 3];
        if (top->ATT_ON && (zeroing || !top->TEST) && !(mismatched >> 5 & 1)) {
            mismatched |= 1 << 5;
            fail(name + ": ATT_ON high at edge " + std::to_string(edge) + " with ZERO high or TEST low");
        }

        trace.push_back({top->ATT_ON, top->TEST, top->ST_DONE, top->ST_PASS, top->ST_ERR});
    }

    void cycles(int count) {
        for (int i = 0; i < count; ++i) cycle();
    }

    // run until ST_DONE or the limit, returns the edges taken
    int until_done(int limit) {
        for (int i = 0; i < limit; ++i) {
            if (top->ST_DONE) return i;
            cycle();
        }
        return limit;
    }

    void compare_now(const std::string& where) {
        const Outputs& want = model.out;
        const char* names[] = {"ATT_ON", "TEST", "ST_DONE", "ST_PASS", "ST_ERR"};
        int got[] = {top->ATT_ON, top->TEST, top->ST_DONE, top->ST_PASS, top->ST_ERR};
        int expected[] = {want.att_on, want.test, want.done, want.pass, want.err};
        for (int i = 0; i < 5; ++i) {
            if (got[i] != expected[i] && !(mismatched >> i & 1)) {
                mismatched |= 1 << i;
                fail(name + ": " + names[i] + " is " + std::to_string(got[i]) + " against the model's " +
                     std::to_string(expected[i]) + " at " + where);
            }
        }
    }

    // error count read back from ST_ERR, framed by its start bit
    int read_count(size_t from) {
        size_t start = from;
        while (start < trace.size() && !trace[start].err) ++start;
        if (start + FRAME_BITS * CLOCKS_PER_BIT >= trace.size()) return -1;
        for (int j = 0; j < CLOCKS_PER_BIT; ++j) {
            if (!trace[start + j].err) return -1;
        }
        int count = 0;
        for (int i = 1; i < FRAME_BITS; ++i) {
            int bit = trace[start + i * CLOCKS_PER_BIT].err;
            for (int j = 1; j < CLOCKS_PER_BIT; ++j) {
                if (trace[start + i * CLOCKS_PER_BIT + j].err != bit) return -1;
            }
            count = count * 2 + bit;
        }
        if (!trace[start + FRAME_BITS * CLOCKS_PER_BIT].done) return -1;
        return count;
    }

    // the word on ATT_ON from the run that started at run_start
    int sent_word() {
        size_t first = run_start - 1;
        if (run_start < 1 || first + BITS * CLOCKS_PER_BIT > trace.size()) return -1;
        int word = 0;
        for (int bit = 0; bit < BITS; ++bit) {
            int value = trace[first + bit * CLOCKS_PER_BIT].att_on;
            for (int j = 1; j < CLOCKS_PER_BIT; ++j) {
                if (trace[first + bit * CLOCKS_PER_BIT + j].att_on != value) return -1;
            }
            word = word * 2 + value;
        }
        return word;
    }

    std::string name;
    std::unique_ptr<Vkw_selftest> top;
    Model model;
    Chain chain;
    uint16_t error_mask = 0;
    int edge = 0;
    int run_start = 0;
    int mismatched = 0;
    std::vector<int> att_history, zero_history;
    std::vector<Outputs> trace;
};

std::string hex(int value) {
    if (value < 0) return "no whole word";
    char text[8];
    std::snprintf(text, sizeof text, "0x%04X", value);
    return text;
}

// reset, ST_EN with EN, zeroing for 40 clocks, then the run
void start(Bench& bench) {
    bench.cycles(3);
    bench.set_reset(1);
    bench.cycles(4);
    bench.top->ST_EN = 1;
    bench.cycles(40);
    bench.top->ZERO = 0;
}

void expect_result(Bench& bench, size_t from, int errors) {
    int count = bench.read_count(from);
    check(count == errors, bench.name + ": ST_ERR reads " + std::to_string(count) + " against " +
                               std::to_string(errors) + " errors injected");
    check(bench.top->ST_DONE == 1, bench.name + ": ST_DONE low after the run");
    check(bench.top->ST_PASS == (errors == 0), bench.name + ": ST_PASS " + std::to_string(bench.top->ST_PASS) +
                                                   " with " + std::to_string(errors) + " errors injected");
    check(bench.sent_word() == PRBS_WORDS[0],
          bench.name + ": ATT_ON sent " + hex(bench.sent_word()) + " against " + hex(PRBS_WORDS[0]));
}

void known_answer() {
    Prbs prbs(PRBS_SEED);
    for (int w = 0; w < 8; ++w) {
        int word = 0;
        for (int i = 0; i < 16; ++i) word = word * 2 + prbs.next();
        check(word == PRBS_WORDS[w], "model PRBS word " + std::to_string(w) + " is " + hex(word) + " against " +
                                         hex(PRBS_WORDS[w]));
    }
}

void injected(uint16_t mask) {
    Bench bench("mask " + hex(mask));
    bench.error_mask = mask;
    start(bench);
    int taken = bench.until_done(200);
    check(taken < 200, bench.name + ": no ST_DONE within 200 clocks of ZERO falling");
    bench.cycles(20);
    expect_result(bench, 0, __builtin_popcount(mask));

    // results held until ST_EN falls, then everything low
    bench.top->ZERO = 1;
    bench.cycles(30);
    check(bench.top->ST_DONE && bench.top->ST_PASS == (mask == 0), bench.name + ": result lost while ST_EN high");
    bench.top->ST_EN = 0;
    bench.cycles(3);
    check(!bench.top->ATT_ON && !bench.top->TEST && !bench.top->ST_DONE && !bench.top->ST_PASS && !bench.top->ST_ERR,
          bench.name + ": outputs not low 3 clocks after ST_EN fell");
}

void late_enable() {
    Bench bench("ST_EN after zeroing");
    bench.cycles(3);
    bench.set_reset(1);
    bench.top->ZERO = 0;
    bench.cycles(50);
    bench.top->ST_EN = 1;
    check(bench.until_done(200) < 200, bench.name + ": no ST_DONE");
    bench.cycles(5);
    expect_result(bench, 0, 0);
}

void enable_dropped() {
    Bench bench("ST_EN dropped");
    start(bench);
    bench.cycles(GUARD_CLOCKS + SYNC_CLOCKS + 9 * CLOCKS_PER_BIT + 1);
    bench.top->ST_EN = 0;
    bench.cycles(3);
    for (int i = 0; i < 100; ++i) {
        if (bench.top->ATT_ON || bench.top->TEST || bench.top->ST_DONE || bench.top->ST_ERR) {
            fail(bench.name + ": outputs not idle at clock " + std::to_string(i + 3) + " after ST_EN fell");
            break;
        }
        bench.cycle();
    }

    // a new start sends the word from its seed again
    size_t from = bench.trace.size();
    bench.top->ST_EN = 1;
    check(bench.until_done(200) < 200, bench.name + ": no ST_DONE after ST_EN rose again");
    bench.cycles(5);
    expect_result(bench, from, 0);
}

void reset_in_run() {
    Bench bench("reset in the run");
    bench.error_mask = 0x0300;
    start(bench);
    bench.cycles(GUARD_CLOCKS + SYNC_CLOCKS + 8 * CLOCKS_PER_BIT + 2);
    bench.set_reset(0);
    check(!bench.top->ATT_ON && !bench.top->TEST && !bench.top->ST_DONE && !bench.top->ST_PASS && !bench.top->ST_ERR,
          bench.name + ": outputs not low at once when RST_N fell");
    bench.cycles(5);
    bench.set_reset(1);

    // ST_EN is still high and ZERO low, so a whole run follows
    size_t from = bench.trace.size();
    bench.error_mask = 0;
    check(bench.until_done(200) < 200, bench.name + ": no ST_DONE after the reset");
    bench.cycles(5);
    expect_result(bench, from, 0);
}

void zeroing_in_run() {
    Bench bench("ZERO in the run");
    start(bench);
    bench.cycles(GUARD_CLOCKS + SYNC_CLOCKS + 5 * CLOCKS_PER_BIT + 2);
    bench.top->ZERO = 1;
    bench.cycles(40);
    size_t from = bench.trace.size();
    bench.top->ZERO = 0;
    check(bench.until_done(200) < 200, bench.name + ": no ST_DONE after ZERO fell again");
    bench.cycles(5);
    expect_result(bench, from, 0);
}

std::vector<uint16_t> read_masks(const char* path) {
    std::vector<uint16_t> masks;
    std::ifstream file(path);
    if (!file) {
        fail(std::string("cannot read ") + path);
        return masks;
    }
    std::string line;
    while (std::getline(file, line)) {
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string word;
        if (!(words >> word)) continue;
        masks.push_back(static_cast<uint16_t>(std::stoul(word, nullptr, 16)));
    }
    if (masks.empty()) fail(std::string("no error masks in ") + path);
    return masks;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    if (argc < 2) {
        std::printf("usage: %s ERROR_MASKS\n", argv[0]);
        return 2;
    }

    known_answer();
    for (uint16_t mask : read_masks(argv[1])) injected(mask);
    late_enable();
    enable_dropped();
    reset_in_run();
    zeroing_in_run();

    std::printf("failures=%d\n", failures);
    return failures ? 1 : 0;
}
