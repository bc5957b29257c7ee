/* ---------------------------------------------------------------------------
 * achtileclock.h  bring-up driver for the achtileclock registers
 * ------------------------------------------------------------------------- */
#ifndef ACHTILECLOCK_H
#define ACHTILECLOCK_H

#include <stdbool.h>
#include <stddef.h>
#include <stdint.h>

#include "achtileclock_regs.h"

/* ---------------------------------------------------------------------------
 * Register map
 * ------------------------------------------------------------------------- */
#define ACHTILECLOCK_REGISTER_BYTES      ((uint32_t)sizeof(uint32_t))

#define ACHTILECLOCK_CTRL                ((uint32_t)offsetof(achtileclock_t, CTRL))
#define ACHTILECLOCK_STATUS              ((uint32_t)offsetof(achtileclock_t, STATUS))
#define ACHTILECLOCK_DRIFT               ((uint32_t)offsetof(achtileclock_t, DRIFT))
#define ACHTILECLOCK_BAND_TABLE(k)       ((uint32_t)offsetof(achtileclock_t, BAND_TABLE) + \
                                          ACHTILECLOCK_REGISTER_BYTES * (uint32_t)(k))
#define ACHTILECLOCK_PUMP_TABLE(k)       ((uint32_t)offsetof(achtileclock_t, PUMP_TABLE_0) + \
                                          ACHTILECLOCK_REGISTER_BYTES * (uint32_t)(k))

#define ACHTILECLOCK_CTRL_ENABLE         ACHTILECLOCK__CTRL__ENABLE_bm
#define ACHTILECLOCK_CTRL_WARM           ACHTILECLOCK__CTRL__WARM_bm
#define ACHTILECLOCK_CTRL_TRACK          ACHTILECLOCK__CTRL__TRACK_bm
#define ACHTILECLOCK_CTRL_SETTING_SHIFT  ACHTILECLOCK__CTRL__SETTING_bp

#define ACHTILECLOCK_STATUS_LOCK         ACHTILECLOCK__STATUS__LOCK_bm
#define ACHTILECLOCK_STATUS_SEARCHING    ACHTILECLOCK__STATUS__SEARCHING_bm
#define ACHTILECLOCK_STATUS_CAL_FAIL     ACHTILECLOCK__STATUS__CAL_FAIL_bm
#define ACHTILECLOCK_STATUS_LOST_LOCK    ACHTILECLOCK__STATUS__LOST_LOCK_bm
#define ACHTILECLOCK_STATUS_END_STOP     ACHTILECLOCK__STATUS__END_STOP_bm

#define ACHTILECLOCK_BAND_VALID          ACHTILECLOCK__BAND_TABLEX__VALID_bm

/* Value of one field of a register word, and a field placed in a word */
#define ACHTILECLOCK_FIELD_GET(word, field)   (((word) & field##_bm) >> field##_bp)
#define ACHTILECLOCK_FIELD_PUT(value, field)  (((uint32_t)(value) << field##_bp) & field##_bm)

/* ---------------------------------------------------------------------------
 * Limits
 * ------------------------------------------------------------------------- */
#define ACHTILECLOCK_SETTINGS            ((int)(sizeof(((achtileclock_t *)0)->BAND_TABLE) / \
                                                ACHTILECLOCK_REGISTER_BYTES))
#define ACHTILECLOCK_N_MIN               12
#define ACHTILECLOCK_MID_BAND            ACHTILECLOCK__STATUS__BAND_reset
#define ACHTILECLOCK_PUMP_CODE_MAX       (ACHTILECLOCK__PUMP_TABLE_0__CODE_bm >> \
                                          ACHTILECLOCK__PUMP_TABLE_0__CODE_bp)
#define ACHTILECLOCK_TRIM_MID            ACHTILECLOCK__STATUS__TRIM_reset
#define ACHTILECLOCK_TRIM_MAX            960
#define ACHTILECLOCK_POLL_CYCLES         8u

/* The pump entries are separate registers in the description, so
 * ACHTILECLOCK_PUMP_TABLE(k) holds only while they stay contiguous. */
static_assert(offsetof(achtileclock_t, PUMP_TABLE_12) - offsetof(achtileclock_t, PUMP_TABLE_0) ==
              (ACHTILECLOCK_SETTINGS - 1) * ACHTILECLOCK_REGISTER_BYTES,
              "PUMP_TABLE entries are not contiguous");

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
    ACHTILECLOCK_STATE_FAIL   = 5,
    ACHTILECLOCK_STATE_CENTRE = 6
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
    bool     lock;
    bool     searching;
    bool     cal_fail;
    bool     lost_lock;
    bool     end_stop;
    uint8_t  band;
    uint8_t  state;
    uint16_t trim;
};

struct achtileclock_band {
    uint8_t  code;
    bool     valid;
    uint16_t trim;
    int16_t  drift;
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

enum achtileclock_result achtileclock_read_trim(struct achtileclock *device, uint16_t *trim);

enum achtileclock_result achtileclock_read_end_stop(struct achtileclock *device, bool *end_stop);

enum achtileclock_result achtileclock_clear_end_stop(struct achtileclock *device);

enum achtileclock_result achtileclock_read_drift(struct achtileclock *device, int16_t *drift);

const char *achtileclock_result_name(enum achtileclock_result result);

#endif
