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

/* The logic's counts in reference cycles, as in rtl/kowlane_sequencer.sv */
#define KOWLANE_REFERENCE_PERIOD_NS 32u
#define KOWLANE_START_CYCLES 48u
#define KOWLANE_SEARCH_STEP_CYCLES 36u
#define KOWLANE_SEARCH_STEPS 4u
#define KOWLANE_CHECK_CYCLES 132u
#define KOWLANE_WINDOW_CYCLES 128u
#define KOWLANE_ACQUIRE_WINDOWS 16u
#define KOWLANE_RECENTRE_CYCLES 16u

#define KOWLANE_CYCLES_NS(cycles) ((cycles) * KOWLANE_REFERENCE_PERIOD_NS)

/* Calibration with all four search steps, 10.4 us */
#define KOWLANE_CALIBRATION_NS \
    KOWLANE_CYCLES_NS(KOWLANE_START_CYCLES + KOWLANE_SEARCH_STEPS * KOWLANE_SEARCH_STEP_CYCLES + \
                      KOWLANE_CHECK_CYCLES)
#define KOWLANE_CAL_TIMEOUT_NS (4u * KOWLANE_CALIBRATION_NS)

/* One band's ACQUIRE attempt, 65.5 us */
#define KOWLANE_ATTEMPT_NS KOWLANE_CYCLES_NS(KOWLANE_ACQUIRE_WINDOWS * KOWLANE_WINDOW_CYCLES)

/* The logic gives up on the kept band only after a whole attempt, recentres vctrl and
 * tries the other band beside the boundary, and sets cal_fail when that fails too. We
 * wait for both attempts and one window more (135.7 us), so that a restart never cuts
 * the second band short and a second failure shows up as cal_fail first. */
#define KOWLANE_ACQUIRE_TIMEOUT_NS \
    (2u * KOWLANE_ATTEMPT_NS + KOWLANE_CYCLES_NS(KOWLANE_RECENTRE_CYCLES + KOWLANE_WINDOW_CYCLES))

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
