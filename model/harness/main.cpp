#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vharness.h"
#include "skystrobe.h"
#include "verilated.h"

namespace {

struct Options {
    unsigned int_n = 13;
    unsigned frac = 61440;
    uint32_t gain = 46792704;          // 714 in Q11.16
    unsigned max_polls = 400;
    uint32_t poll_cycles = 2048;
    uint32_t hold_cycles = 4096;
    uint32_t hold_poll = 256;
    uint32_t record_cycles = 0;
    long drift_ppb = 0;                // ring frequency trim added each cycle, parts per billion
    uint32_t drift_cycles = 0;
};

class Loop {
public:
    Loop(int argc, char **argv) : context(new VerilatedContext), top(nullptr)
    {
        context->commandArgs(argc, argv);
        top.reset(new Vharness{context.get()});
        top->rst_n = 0;
        top->request = 0;
        top->trace_on = 0;
        top->drift = 0.0;
        wait(4);
        top->rst_n = 1;
        wait(2);
    }

    ~Loop() { top->final(); }

    // Runs time slot by time slot until the condition holds.
    template <typename Condition> void run_until(Condition condition)
    {
        for (;;) {
            top->eval();
            if (condition())
                return;
            if (context->gotFinish()) {
                std::fprintf(stderr, "loop: the simulation finished early\n");
                std::exit(1);
            }
            if (!top->eventsPending()) {
                std::fprintf(stderr, "loop: no events left\n");
                std::exit(1);
            }
            context->time(top->nextTimeSlot());
        }
    }

    void wait(uint32_t cycles)
    {
        const uint64_t until = top->cycles + cycles;
        run_until([&] { return top->cycles >= until; });
    }

    uint32_t access(bool write, uint32_t offset, uint32_t value)
    {
        top->request_write = write;
        top->request_address = offset;
        top->request_data = value;
        top->request = !top->request;
        run_until([&] { return top->done == top->request; });
        if (top->bus_error) {
            std::fprintf(stderr, "loop: bus error at 0x%02x\n", offset);
            std::exit(1);
        }
        return top->read_data;
    }

    uint64_t cycles() const { return top->cycles; }
    double vctrl() const { return top->vctrl; }
    void drift(double per_cycle) { top->drift = per_cycle; }
    int assertion_failures() const { return top->assertion_failures; }
    void trace(bool on) { top->trace_on = on; }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vharness> top;
};

uint32_t bus_read(void *context, uint32_t offset) { return static_cast<Loop *>(context)->access(false, offset, 0); }

void bus_write(void *context, uint32_t offset, uint32_t value) { static_cast<Loop *>(context)->access(true, offset, value); }

void bus_wait(void *context, uint32_t cycles) { static_cast<Loop *>(context)->wait(cycles); }

long number(const char *text, const char *name)
{
    char *end = nullptr;
    const long value = std::strtol(text, &end, 0);

    if (!*text || *end) {
        std::fprintf(stderr, "loop: %s takes a whole number, not %s\n", name, text);
        std::exit(2);
    }
    return value;
}

Options parse(int argc, char **argv)
{
    Options options;

    for (int i = 1; i < argc; i++) {
        const std::string name = argv[i];
        if (name[0] == '+')
            continue;
        if (i + 1 >= argc) {
            std::fprintf(stderr, "loop: %s needs a value\n", name.c_str());
            std::exit(2);
        }
        const long value = number(argv[++i], name.c_str());
        if (value < 0 && name != "--drift") {
            std::fprintf(stderr, "loop: %s must not be negative\n", name.c_str());
            std::exit(2);
        }
        if (name == "--int-n")
            options.int_n = value;
        else if (name == "--frac")
            options.frac = value;
        else if (name == "--gain")
            options.gain = value;
        else if (name == "--max-polls")
            options.max_polls = value;
        else if (name == "--poll-cycles")
            options.poll_cycles = value;
        else if (name == "--hold")
            options.hold_cycles = value;
        else if (name == "--record")
            options.record_cycles = value;
        else if (name == "--drift")
            options.drift_ppb = value;
        else if (name == "--drift-cycles")
            options.drift_cycles = value;
        else {
            std::fprintf(stderr, "loop: unknown option %s\n", name.c_str());
            std::exit(2);
        }
    }
    return options;
}

} // namespace

int main(int argc, char **argv)
{
    const Options options = parse(argc, argv);
    Loop loop(argc, argv);
    const skystrobe_bus bus = {bus_read, bus_write, bus_wait, &loop};
    skystrobe_report report = {};
    char line[160];

    // BRING-UP
    const uint64_t start = loop.cycles();
    if (skystrobe_start(&bus, options.int_n, options.frac, options.gain) != SKYSTROBE_OK) {
        std::fprintf(stderr, "loop: channel %u + %u/65536 is outside 9.0 to 14.0\n", options.int_n, options.frac);
        return 2;
    }
    const int result = skystrobe_wait_locked(&bus, options.max_polls, options.poll_cycles, &report);
    const uint64_t lock_cycles = loop.cycles() - start;
    skystrobe_format(&report, line, sizeof line);
    std::printf("# after %u polls: %s\n", report.polls, line);

    // HOLD
    int held = 0;
    if (result == SKYSTROBE_OK) {
        held = skystrobe_hold(&bus, options.hold_cycles, options.hold_poll, &report) == SKYSTROBE_OK;
        skystrobe_format(&report, line, sizeof line);
        std::printf("# after a hold of %u cycles: %s\n", options.hold_cycles, line);
    }

    // TRACE
    if (held && options.record_cycles > 0) {
        loop.trace(true);
        loop.wait(options.record_cycles);
        loop.trace(false);
        skystrobe_read_report(&bus, &report);
        skystrobe_format(&report, line, sizeof line);
        std::printf("# after a record of %u cycles: %s\n", options.record_cycles, line);
    }

    // DRIFT
    // The trim moves until the logic raises VCTRL_EDGE, loses lock or the bound is reached.
    int drift_flag = 0;
    int drift_locked = 0;
    if (held && options.drift_ppb != 0) {
        uint32_t drifted = 0;
        loop.drift(options.drift_ppb * 1e-9);
        while (drifted < options.drift_cycles) {
            loop.wait(64);
            drifted += 64;
            skystrobe_read_report(&bus, &report);
            if (report.vctrl_edge || !report.locked || report.lol)
                break;
        }
        loop.drift(0.0);
        drift_flag = report.vctrl_edge;
        drift_locked = report.locked && !report.lol;
        skystrobe_format(&report, line, sizeof line);
        std::printf("# after %u cycles of %ld ppb a cycle: %s, vctrl %.3f V\n", drifted, options.drift_ppb, line,
                    loop.vctrl());
        std::printf("drift_flag = %d\n", drift_flag);
        std::printf("drift_locked = %d\n", drift_locked);
    }

    std::printf("locked = %d\n", result == SKYSTROBE_OK);
    std::printf("held = %d\n", held);
    std::printf("lock_cycles = %llu\n", static_cast<unsigned long long>(lock_cycles));
    std::printf("band = %u\n", report.band);
    std::printf("gain = %.6f\n", report.gain / 65536.0);
    std::printf("status = %u\n", report.status);
    std::printf("assertion_failures = %d\n", loop.assertion_failures());
    return 0;
}
