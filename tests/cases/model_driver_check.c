#include <stdio.h>
#include <string.h>

#include "skystrobe.h"

/* FAKE REGISTER BLOCK */
/* STATUS reads LOCKED from read lock_after on, and LOL from read lol_after on. */
struct fake {
    uint32_t registers[16];
    unsigned status_reads;
    unsigned lock_after;
    unsigned lol_after;
    unsigned long waited;
    unsigned writes;
    uint32_t write_offset[8];
    uint32_t write_value[8];
};

static uint32_t fake_read(void *context, uint32_t offset)
{
    struct fake *fake = context;
    uint32_t status = 0;

    if (offset != SKYSTROBE_STATUS)
        return fake->registers[offset / 4];
    fake->status_reads++;
    if (fake->status_reads >= fake->lock_after)
        status |= SKYSTROBE_LOCKED | SKYSTROBE_STATUS_LOCKED;
    if (fake->lol_after && fake->status_reads >= fake->lol_after)
        status = SKYSTROBE_BAND_SEARCH | SKYSTROBE_STATUS_LOL;
    return status | (2u << 8);
}

static void fake_write(void *context, uint32_t offset, uint32_t value)
{
    struct fake *fake = context;

    if (fake->writes < 8) {
        fake->write_offset[fake->writes] = offset;
        fake->write_value[fake->writes] = value;
    }
    fake->writes++;
    fake->registers[offset / 4] = value;
}

static void fake_wait(void *context, uint32_t cycles)
{
    ((struct fake *)context)->waited += cycles;
}

static int failures;

static void check(int condition, const char *what)
{
    if (!condition) {
        printf("FAIL %s\n", what);
        failures++;
    }
}

int main(void)
{
    struct fake fake;
    struct skystrobe_bus bus = {fake_read, fake_write, fake_wait, &fake};
    struct skystrobe_report report;
    char text[160];

    /* RECIPROCAL */
    check(skystrobe_recip(13, 61440) == 37617, "recip of 13.9375");
    check(skystrobe_recip(9, 0) == 58254, "recip of 9.0");
    check(skystrobe_recip(14, 0) == 37449, "recip of 14.0");
    check(skystrobe_recip(12, 65520) == 40331, "recip of 12 + 4095/4096");
    check(skystrobe_recip(8, 65535) == 0, "a channel under 9.0 is refused");
    check(skystrobe_recip(14, 1) == 0, "a channel over 14.0 is refused");

    /* START */
    memset(&fake, 0, sizeof fake);
    check(skystrobe_start(&bus, 13, 61440, 714u << 16) == SKYSTROBE_OK, "start accepts 13.9375");
    check(fake.writes == 4, "start makes four writes");
    check(fake.write_offset[0] == SKYSTROBE_CHANNEL && fake.write_value[0] == 0x000DF000u, "CHANNEL first");
    check(fake.write_offset[1] == SKYSTROBE_RECIP && fake.write_value[1] == 37617u, "RECIP second");
    check(fake.write_offset[2] == SKYSTROBE_GAIN_INIT && fake.write_value[2] == 0x02CA0000u, "GAIN_INIT third");
    check(fake.write_offset[3] == SKYSTROBE_CTRL && fake.write_value[3] == SKYSTROBE_CTRL_ENABLE, "ENABLE last");
    memset(&fake, 0, sizeof fake);
    check(skystrobe_start(&bus, 15, 0, 714u << 16) == SKYSTROBE_BAD_CHANNEL, "start refuses 15.0");
    check(fake.writes == 0, "a refused channel writes nothing");

    /* BOUNDED POLL */
    memset(&fake, 0, sizeof fake);
    fake.lock_after = 1000000;
    check(skystrobe_wait_locked(&bus, 7, 100, &report) == SKYSTROBE_NOT_LOCKED, "no lock within the bound");
    check(report.polls == 7 && fake.waited == 700, "the poll stops at its bound");
    check(!report.locked, "the report shows no lock");

    memset(&fake, 0, sizeof fake);
    fake.lock_after = 3;
    fake.registers[SKYSTROBE_BAND / 4] = 10;
    fake.registers[SKYSTROBE_GAIN / 4] = 0x02B20000u;
    check(skystrobe_wait_locked(&bus, 7, 100, &report) == SKYSTROBE_OK, "lock on the third read");
    check(report.polls == 3 && fake.waited == 300, "the poll stops at lock");
    check(report.locked && report.state == SKYSTROBE_LOCKED && report.gear == 2, "state, lock and gear read back");
    check(report.band == 10 && report.gain == 0x02B20000u, "band and gain read back");
    skystrobe_format(&report, text, sizeof text);
    check(strcmp(text, "LOCKED band 10 K 690.0000 gear 2 flags none") == 0, "report line");

    /* HOLD */
    memset(&fake, 0, sizeof fake);
    fake.lol_after = 3;
    check(skystrobe_hold(&bus, 1000, 256, &report) == SKYSTROBE_LOST_LOCK, "loss of lock ends the hold");
    check(report.lol && !report.locked && fake.waited == 768, "the hold stops at the first bad read");
    memset(&fake, 0, sizeof fake);
    check(skystrobe_hold(&bus, 1000, 256, &report) == SKYSTROBE_OK, "a clean hold");
    check(fake.waited == 1000, "the hold waits its whole time");

    printf("%d failures\n", failures);
    return failures != 0;
}
