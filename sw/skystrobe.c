#include "skystrobe.h"

#include <stdio.h>

/* CHANNEL */

uint32_t skystrobe_recip(unsigned int_n, unsigned frac)
{
    uint64_t word;

    if (int_n < 9 || int_n > 14 || frac > 0xFFFFu || (int_n == 14 && frac != 0))
        return 0;
    word = ((uint64_t)int_n << 16) | frac;
    return (uint32_t)(((1ull << 35) + word / 2) / word);
}

/* BRING-UP */

int skystrobe_start(const struct skystrobe_bus *bus, unsigned int_n, unsigned frac, uint32_t gain_init)
{
    uint32_t recip = skystrobe_recip(int_n, frac);

    if (recip == 0)
        return SKYSTROBE_BAD_CHANNEL;

    bus->write(bus->context, SKYSTROBE_CHANNEL, (int_n << 16) | frac);
    bus->write(bus->context, SKYSTROBE_RECIP, recip);
    bus->write(bus->context, SKYSTROBE_GAIN_INIT, gain_init & 0x7FFFFFFu);
    bus->write(bus->context, SKYSTROBE_CTRL, SKYSTROBE_CTRL_ENABLE);
    return SKYSTROBE_OK;
}

void skystrobe_read_report(const struct skystrobe_bus *bus, struct skystrobe_report *report)
{
    uint32_t status = bus->read(bus->context, SKYSTROBE_STATUS);

    report->status = status;
    report->state = SKYSTROBE_STATUS_STATE(status);
    report->gear = SKYSTROBE_STATUS_GEAR(status);
    report->locked = (status & SKYSTROBE_STATUS_LOCKED) != 0;
    report->gain_range = (status & SKYSTROBE_STATUS_GAIN_RANGE) != 0;
    report->lol = (status & SKYSTROBE_STATUS_LOL) != 0;
    report->timeout = (status & SKYSTROBE_STATUS_TIMEOUT) != 0;
    report->vctrl_edge = (status & SKYSTROBE_STATUS_VCTRL_EDGE) != 0;
    report->band = bus->read(bus->context, SKYSTROBE_BAND) & 0x3Fu;
    report->gain = bus->read(bus->context, SKYSTROBE_GAIN) & 0x7FFFFFFu;
}

/* The poll is bounded by count, so a loop that never locks ends the wait. */
int skystrobe_wait_locked(const struct skystrobe_bus *bus, unsigned max_polls, uint32_t poll_cycles,
                          struct skystrobe_report *report)
{
    unsigned poll;

    report->polls = 0;
    for (poll = 0; poll < max_polls; poll++) {
        bus->wait(bus->context, poll_cycles);
        report->polls = poll + 1;
        if (bus->read(bus->context, SKYSTROBE_STATUS) & SKYSTROBE_STATUS_LOCKED)
            break;
    }
    skystrobe_read_report(bus, report);
    return report->locked ? SKYSTROBE_OK : SKYSTROBE_NOT_LOCKED;
}

int skystrobe_hold(const struct skystrobe_bus *bus, uint32_t hold_cycles, uint32_t poll_cycles,
                   struct skystrobe_report *report)
{
    uint32_t waited = 0;
    uint32_t step;

    while (waited < hold_cycles) {
        step = hold_cycles - waited < poll_cycles ? hold_cycles - waited : poll_cycles;
        bus->wait(bus->context, step);
        waited += step;
        skystrobe_read_report(bus, report);
        if (!report->locked || report->lol)
            return SKYSTROBE_LOST_LOCK;
    }
    return SKYSTROBE_OK;
}

/* REPORT */

const char *skystrobe_state_name(unsigned state)
{
    static const char *const names[] = {"IDLE", "BIAS", "BAND", "ACQUIRE", "TRACK", "LOCKED", "MANUAL"};

    return state < sizeof names / sizeof names[0] ? names[state] : "UNKNOWN";
}

int skystrobe_format(const struct skystrobe_report *report, char *text, size_t size)
{
    return snprintf(text, size, "%s band %u K %.4f gear %u flags%s%s%s%s%s", skystrobe_state_name(report->state),
                    report->band, report->gain / 65536.0, report->gear,
                    report->gain_range ? " GAIN_RANGE" : "", report->lol ? " LOL" : "",
                    report->timeout ? " TIMEOUT" : "", report->vctrl_edge ? " VCTRL_EDGE" : "",
                    report->gain_range || report->lol || report->timeout || report->vctrl_edge ? "" : " none");
}
