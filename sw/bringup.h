/* Kowlane PLL bring-up: the register sequence the firmware runs */
#ifndef KOWLANE_BRINGUP_H
#define KOWLANE_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

typedef uint8_t (*kowlane_read8_fn)(void *user, uint32_t address);
typedef void (*kowlane_write8_fn)(void *user, uint32_t address, uint8_t value);
typedef void (*kowlane_delay_fn)(void *user, uint32_t nanoseconds);
typedef void (*kowlane_log_fn)(void *user, const char *line);

/* Reference period and the logic's ACQUIRE time-out of 16 windows of 128 cycles */
#define KOWLANE_REFERENCE_PERIOD_NS 32u
#define KOWLANE_ACQUIRE_TIMEOUT_NS (16u * 128u * KOWLANE_REFERENCE_PERIOD_NS)

/* START, SEARCH and CHECK take about 8.2 us, so 40 us leaves ample room */
#define KOWLANE_CAL_TIMEOUT_NS 40000u

#define KOWLANE_MAX_RESTARTS 3u

enum kowlane_result {
    KOWLANE_OK = 0,
    KOWLANE_ERR_ID = -1,
    KOWLANE_ERR_CAL = -2,
    KOWLANE_ERR_LOCK = -3,
};

struct kowlane_bringup {
    kowlane_read8_fn read8;
    kowlane_write8_fn write8;
    kowlane_delay_fn delay;
    kowlane_log_fn log;
    void *user;

    /* time between two status polls, the caller's time base */
    uint32_t poll_ns;
    uint32_t cal_timeout_ns;
    uint32_t acquire_timeout_ns;

    uint8_t band;
    uint8_t status;
    uint8_t count;
    uint8_t locked;
    uint32_t unlocked_ns;
    uint32_t restarts;
    uint32_t lost_lock_events;
    uint32_t ref_lost_events;
    uint32_t polls;
};

void kowlane_bringup_init(struct kowlane_bringup *pll, kowlane_read8_fn read8,
                          kowlane_write8_fn write8, kowlane_delay_fn delay,
                          kowlane_log_fn log, void *user, uint32_t poll_ns);
int kowlane_bringup_start(struct kowlane_bringup *pll);
int kowlane_bringup_supervise(struct kowlane_bringup *pll, uint32_t polls);
uint32_t kowlane_bringup_size(void);

#ifdef __cplusplus
}
#endif

#endif
