/* ---------------------------------------------------------------------------
 * achtileclock.h  bring-up driver for the achtileclock registers
 * ------------------------------------------------------------------------- */
#ifndef ACHTILECLOCK_H
#define ACHTILECLOCK_H

#include <stdbool.h>
#include <stdint.h>

/* ---------------------------------------------------------------------------
 * Register map
 * ------------------------------------------------------------------------- */
#define ACHTILECLOCK_CTRL                0x00u
#define ACHTILECLOCK_STATUS              0x04u
#define ACHTILECLOCK_BAND_TABLE(k)       (0x10u + 4u * (uint32_t)(k))
#define ACHTILECLOCK_PUMP_TABLE(k)       (0x50u + 4u * (uint32_t)(k))

#define ACHTILECLOCK_CTRL_ENABLE         0x1u
#define ACHTILECLOCK_CTRL_WARM           0x2u
#define ACHTILECLOCK_CTRL_SETTING_SHIFT  8

#define ACHTILECLOCK_STATUS_LOCK         0x1u
#define ACHTILECLOCK_STATUS_SEARCHING    0x2u
#define ACHTILECLOCK_STATUS_CAL_FAIL     0x4u
#define ACHTILECLOCK_STATUS_LOST_LOCK    0x8u

#define ACHTILECLOCK_BAND_VALID          0x100u

#define ACHTILECLOCK_SETTINGS            13
#define ACHTILECLOCK_N_MIN               12
#define ACHTILECLOCK_MID_BAND            16
#define ACHTILECLOCK_PUMP_CODE_MAX       31
#define ACHTILECLOCK_POLL_CYCLES         8u

/* ---------------------------------------------------------------------------
 * Types
 * ------------------------------------------------------------------------- */
enum achtileclock_result {
    ACHTILECLOCK_OK = 0,
    ACHTILECLOCK_ERROR_NULL,
    ACHTILECLOCK_ERROR_SETTING,
    ACHTILECLOCK_ERROR_PUMP_CODE,
    ACHTILECLOCK_ERROR_BUDGET,
    ACHTILECLOCK_ERROR_NO_INIT,
    ACHTILECLOCK_ERROR_NOT_ENABLED,
    ACHTILECLOCK_ERROR_TIMEOUT,
    ACHTILECLOCK_ERROR_CAL_FAIL,
    ACHTILECLOCK_ERROR_LOST_LOCK
};

enum achtileclock_state {
    ACHTILECLOCK_STATE_RESET  = 0,
    ACHTILECLOCK_STATE_PRESET = 1,
    ACHTILECLOCK_STATE_SEARCH = 2,
    ACHTILECLOCK_STATE_SETTLE = 3,
    ACHTILECLOCK_STATE_LOCKED = 4,
    ACHTILECLOCK_STATE_FAIL   = 5
};

/* Addresses passed to read32 and write32 are base plus the register offset. */
struct achtileclock_bus {
    uint32_t (*read32)(void *context, uint32_t address);
    void     (*write32)(void *context, uint32_t address, uint32_t value);
    void     (*wait_cycles)(void *context, uint32_t cycles);
    void     *context;
    uint32_t base;
};

struct achtileclock {
    const struct achtileclock_bus *bus;
    uint32_t poll_cycles;
    int      setting;
    bool     enabled;
    uint32_t polls;
    uint32_t retries;
};

struct achtileclock_status {
    bool    lock;
    bool    searching;
    bool    cal_fail;
    bool    lost_lock;
    uint8_t band;
    uint8_t state;
};

struct achtileclock_band {
    uint8_t code;
    bool    valid;
};

extern const uint8_t achtileclock_default_pump[ACHTILECLOCK_SETTINGS];

/* ---------------------------------------------------------------------------
 * Calls
 * ------------------------------------------------------------------------- */
enum achtileclock_result achtileclock_init(struct achtileclock *device,
                                           const struct achtileclock_bus *bus,
                                           bool clear_bands);

enum achtileclock_result achtileclock_set_pump_table(struct achtileclock *device,
                                                     const uint8_t codes[ACHTILECLOCK_SETTINGS]);

enum achtileclock_result achtileclock_lock(struct achtileclock *device, int setting,
                                           bool warm, uint32_t budget);

enum achtileclock_result achtileclock_service(struct achtileclock *device, uint32_t budget);

enum achtileclock_result achtileclock_read_status(struct achtileclock *device,
                                                  struct achtileclock_status *status);

enum achtileclock_result achtileclock_read_bands(struct achtileclock *device,
                                                 struct achtileclock_band bands[ACHTILECLOCK_SETTINGS]);

const char *achtileclock_result_name(enum achtileclock_result result);

#endif
