#ifndef SKYSTROBE_H
#define SKYSTROBE_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTERS */
#define SKYSTROBE_CTRL      0x00u
#define SKYSTROBE_CHANNEL   0x04u
#define SKYSTROBE_RECIP     0x08u
#define SKYSTROBE_GAIN_INIT 0x0Cu
#define SKYSTROBE_MANUAL    0x10u
#define SKYSTROBE_STATUS    0x14u
#define SKYSTROBE_BAND      0x18u
#define SKYSTROBE_GAIN      0x1Cu
#define SKYSTROBE_COUNT     0x20u

/* CTRL */
#define SKYSTROBE_CTRL_ENABLE     (1u << 0)
#define SKYSTROBE_CTRL_MANUAL     (1u << 1)
#define SKYSTROBE_CTRL_BAND_FIXED (1u << 2)
#define SKYSTROBE_CTRL_GAIN_HOLD  (1u << 3)
#define SKYSTROBE_CTRL_RELOCK     (1u << 8)
#define SKYSTROBE_CTRL_GAIN_LOAD  (1u << 9)

/* STATUS */
#define SKYSTROBE_STATUS_STATE(status) ((status) & 0x7u)
#define SKYSTROBE_STATUS_LOCKED        (1u << 4)
#define SKYSTROBE_STATUS_GAIN_RANGE    (1u << 5)
#define SKYSTROBE_STATUS_VCTRL_LOW     (1u << 6)
#define SKYSTROBE_STATUS_VCTRL_HIGH    (1u << 7)
#define SKYSTROBE_STATUS_GEAR(status)  (((status) >> 8) & 0x3u)
#define SKYSTROBE_STATUS_LOL           (1u << 16)
#define SKYSTROBE_STATUS_VCTRL_EDGE    (1u << 17)
#define SKYSTROBE_STATUS_TIMEOUT       (1u << 18)
#define SKYSTROBE_STATUS_STICKY        (SKYSTROBE_STATUS_LOL | SKYSTROBE_STATUS_VCTRL_EDGE | SKYSTROBE_STATUS_TIMEOUT)

enum skystrobe_state {
    SKYSTROBE_IDLE = 0,
    SKYSTROBE_BIAS = 1,
    SKYSTROBE_BAND_SEARCH = 2,
    SKYSTROBE_ACQUIRE = 3,
    SKYSTROBE_TRACK = 4,
    SKYSTROBE_LOCKED = 5,
    SKYSTROBE_MANUAL_STEP = 6
};

enum skystrobe_result {
    SKYSTROBE_OK = 0,
    SKYSTROBE_BAD_CHANNEL = -1,
    SKYSTROBE_NOT_LOCKED = -2,
    SKYSTROBE_LOST_LOCK = -3
};

/* Bus access and waiting, given by the platform. Offsets are byte offsets, and a wait
   counts rising reference edges. */
struct skystrobe_bus {
    uint32_t (*read)(void *context, uint32_t offset);
    void (*write)(void *context, uint32_t offset, uint32_t value);
    void (*wait)(void *context, uint32_t cycles);
    void *context;
};

struct skystrobe_report {
    uint32_t status;
    unsigned state;
    unsigned gear;
    unsigned band;
    uint32_t gain;              /* K, Q11.16 */
    unsigned polls;             /* STATUS reads made while waiting */
    int locked;
    int gain_range;
    int lol;
    int timeout;
    int vctrl_edge;
};

/* round(2^19 / N.F) for a channel of int_n and frac (Q0.16), or 0 outside 9.0 to 14.0 */
uint32_t skystrobe_recip(unsigned int_n, unsigned frac);

/* Writes CHANNEL, RECIP and GAIN_INIT, then sets ENABLE. */
int skystrobe_start(const struct skystrobe_bus *bus, unsigned int_n, unsigned frac, uint32_t gain_init);

/* Reads STATUS every poll_cycles until LOCKED, at most max_polls times. */
int skystrobe_wait_locked(const struct skystrobe_bus *bus, unsigned max_polls, uint32_t poll_cycles,
                          struct skystrobe_report *report);

/* Reads STATUS, BAND and GAIN. */
void skystrobe_read_report(const struct skystrobe_bus *bus, struct skystrobe_report *report);

/* Waits hold_cycles, reading STATUS every poll_cycles, and fails on the first read
   without LOCKED or with LOL set. */
int skystrobe_hold(const struct skystrobe_bus *bus, uint32_t hold_cycles, uint32_t poll_cycles,
                   struct skystrobe_report *report);

const char *skystrobe_state_name(unsigned state);

/* One line of text, for example "LOCKED band 10 K 713.95 gear 2 flags none". */
int skystrobe_format(const struct skystrobe_report *report, char *text, size_t size);

#ifdef __cplusplus
}
#endif

#endif
