/* Kowlane PLL bring-up and supervision */
#include <stddef.h>
#include <stdio.h>

#include "bringup.h"
#include "kowlane_regs.h"

#define REG_CTRL     offsetof(kowlane_t, CTRL)
#define REG_BAND     offsetof(kowlane_t, BAND)
#define REG_STATUS   offsetof(kowlane_t, STATUS)
#define REG_COUNT    offsetof(kowlane_t, COUNT)
#define REG_ID       offsetof(kowlane_t, ID)

#define STATUS_STICKY (KOWLANE__STATUS__LOST_LOCK_bm | KOWLANE__STATUS__REF_LOST_bm)

static void say(struct kowlane_bringup *pll, const char *format, unsigned a, unsigned b,
                unsigned c)
{
    char line[96];

    if (!pll->log)
        return;
    snprintf(line, sizeof line, format, a, b, c);
    pll->log(pll->user, line);
}

static uint8_t read_reg(struct kowlane_bringup *pll, uint32_t address)
{
    return pll->read8(pll->user, address);
}

static void write_reg(struct kowlane_bringup *pll, uint32_t address, uint8_t value)
{
    pll->write8(pll->user, address, value);
}

static void wait_poll(struct kowlane_bringup *pll)
{
    pll->delay(pll->user, pll->poll_ns);
    pll->polls++;
}

static uint8_t read_band(struct kowlane_bringup *pll)
{
    return (read_reg(pll, REG_BAND) & KOWLANE__BAND__VALUE_bm) >> KOWLANE__BAND__VALUE_bp;
}

static void read_result(struct kowlane_bringup *pll)
{
    pll->band = read_band(pll);
    pll->status = read_reg(pll, REG_STATUS);
    pll->count = read_reg(pll, REG_COUNT);
    say(pll, "calibration: band %u status 0x%02x count %u", pll->band, pll->status, pll->count);
}

/* Returns 1 on cal_done, 0 on cal_fail or when the polls run out */
static int wait_calibration(struct kowlane_bringup *pll)
{
    uint32_t limit = pll->cal_timeout_ns / pll->poll_ns + 1u;
    uint32_t i;

    for (i = 0; i < limit; i++) {
        uint8_t status;

        wait_poll(pll);
        status = read_reg(pll, REG_STATUS);
        if (status & KOWLANE__STATUS__CAL_FAIL_bm) {
            read_result(pll);
            say(pll, "cal_fail after %u polls", i + 1u, 0, 0);
            return 0;
        }
        if (status & KOWLANE__STATUS__CAL_DONE_bm) {
            read_result(pll);
            return 1;
        }
    }
    say(pll, "no cal_done or cal_fail within %u ns", pll->cal_timeout_ns, 0, 0);
    return 0;
}

static void restart_search(struct kowlane_bringup *pll, const char *reason)
{
    pll->restarts++;
    if (pll->log) {
        char line[96];

        snprintf(line, sizeof line, "restart %u: %s", (unsigned)pll->restarts, reason);
        pll->log(pll->user, line);
    }
    write_reg(pll, REG_CTRL, KOWLANE__CTRL__ENABLE_bm | KOWLANE__CTRL__RESTART_bm);
    pll->unlocked_ns = 0;
    pll->locked = 0;
}

static int calibrate(struct kowlane_bringup *pll)
{
    while (!wait_calibration(pll)) {
        if (pll->restarts >= KOWLANE_MAX_RESTARTS)
            return KOWLANE_ERR_CAL;
        restart_search(pll, "calibration failed");
    }
    return KOWLANE_OK;
}

/* One status poll. Sticky bits are cleared and logged only, because the logic
 * relocks in the same band within a few microseconds and a restart would stop
 * the lanes' clock for another 12 to 16 us. */
static int poll_status(struct kowlane_bringup *pll)
{
    uint8_t status = read_reg(pll, REG_STATUS);
    uint8_t sticky = status & STATUS_STICKY;

    pll->status = status;
    if (sticky) {
        write_reg(pll, REG_STATUS, sticky);
        if (sticky & KOWLANE__STATUS__LOST_LOCK_bm)
            pll->lost_lock_events++;
        if (sticky & KOWLANE__STATUS__REF_LOST_bm)
            pll->ref_lost_events++;
        say(pll, "cleared sticky status 0x%02x (lost_lock %u, ref_lost %u)", sticky,
            pll->lost_lock_events, pll->ref_lost_events);
    }

    if (status & KOWLANE__STATUS__CAL_FAIL_bm) {
        restart_search(pll, "cal_fail");
        return calibrate(pll);
    }

    /* the logic may have moved to the other band since calibration */
    if (status & KOWLANE__STATUS__LOCKED_bm) {
        if (!pll->locked) {
            pll->band = read_band(pll);
            say(pll, "locked in band %u after %u polls", pll->band, pll->polls, 0);
        }
        pll->locked = 1;
        pll->unlocked_ns = 0;
        return KOWLANE_OK;
    }

    if (pll->locked)
        say(pll, "lock lost, waiting for the logic to relock", 0, 0, 0);
    pll->locked = 0;
    pll->unlocked_ns += pll->poll_ns;
    if (pll->unlocked_ns > pll->acquire_timeout_ns) {
        restart_search(pll, "no lock within the ACQUIRE time-out");
        return calibrate(pll);
    }
    return KOWLANE_OK;
}

void kowlane_bringup_init(struct kowlane_bringup *pll, kowlane_read8_fn read8,
                          kowlane_write8_fn write8, kowlane_delay_fn delay,
                          kowlane_log_fn log, void *user, uint32_t poll_ns)
{
    pll->read8 = read8;
    pll->write8 = write8;
    pll->delay = delay;
    pll->log = log;
    pll->user = user;
    pll->poll_ns = poll_ns ? poll_ns : 1000u;
    pll->cal_timeout_ns = KOWLANE_CAL_TIMEOUT_NS;
    pll->acquire_timeout_ns = KOWLANE_ACQUIRE_TIMEOUT_NS;
    pll->band = 0;
    pll->status = 0;
    pll->count = 0;
    pll->locked = 0;
    pll->unlocked_ns = 0;
    pll->restarts = 0;
    pll->lost_lock_events = 0;
    pll->ref_lost_events = 0;
    pll->polls = 0;
}

int kowlane_bringup_start(struct kowlane_bringup *pll)
{
    uint8_t id = read_reg(pll, REG_ID);
    int result;

    if (id != KOWLANE__ID__VALUE_reset) {
        say(pll, "wrong ID 0x%02x, expected 0x%02x", id, KOWLANE__ID__VALUE_reset, 0);
        return KOWLANE_ERR_ID;
    }

    write_reg(pll, REG_CTRL, KOWLANE__CTRL__ENABLE_bm);
    result = calibrate(pll);
    if (result != KOWLANE_OK)
        return result;

    /* the time-out inside poll_status bounds this loop */
    while (!pll->locked) {
        wait_poll(pll);
        result = poll_status(pll);
        if (result != KOWLANE_OK)
            return result;
        if (pll->restarts > KOWLANE_MAX_RESTARTS)
            return KOWLANE_ERR_LOCK;
    }
    return KOWLANE_OK;
}

int kowlane_bringup_supervise(struct kowlane_bringup *pll, uint32_t polls)
{
    uint32_t i;

    for (i = 0; i < polls; i++) {
        int result;

        wait_poll(pll);
        result = poll_status(pll);
        if (result != KOWLANE_OK)
            return result;
    }
    return KOWLANE_OK;
}

uint32_t kowlane_bringup_size(void)
{
    return (uint32_t)sizeof(struct kowlane_bringup);
}
