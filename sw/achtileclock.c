/* ---------------------------------------------------------------------------
 * achtileclock.c  bring-up driver for the achtileclock registers
 * ------------------------------------------------------------------------- */
#include "achtileclock.h"

#include <stddef.h>

const uint8_t achtileclock_default_pump[ACHTILECLOCK_SETTINGS] = {
    ACHTILECLOCK__PUMP_TABLE_0__CODE_reset,  ACHTILECLOCK__PUMP_TABLE_1__CODE_reset,
    ACHTILECLOCK__PUMP_TABLE_2__CODE_reset,  ACHTILECLOCK__PUMP_TABLE_3__CODE_reset,
    ACHTILECLOCK__PUMP_TABLE_4__CODE_reset,  ACHTILECLOCK__PUMP_TABLE_5__CODE_reset,
    ACHTILECLOCK__PUMP_TABLE_6__CODE_reset,  ACHTILECLOCK__PUMP_TABLE_7__CODE_reset,
    ACHTILECLOCK__PUMP_TABLE_8__CODE_reset,  ACHTILECLOCK__PUMP_TABLE_9__CODE_reset,
    ACHTILECLOCK__PUMP_TABLE_10__CODE_reset, ACHTILECLOCK__PUMP_TABLE_11__CODE_reset,
    ACHTILECLOCK__PUMP_TABLE_12__CODE_reset
};

/* An entry as after reset: not valid, trim at the centre, no drift */
static const uint32_t cleared_entry =
    ACHTILECLOCK_FIELD_PUT(ACHTILECLOCK__BAND_TABLEX__CODE_reset,  ACHTILECLOCK__BAND_TABLEX__CODE)  |
    ACHTILECLOCK_FIELD_PUT(ACHTILECLOCK__BAND_TABLEX__VALID_reset, ACHTILECLOCK__BAND_TABLEX__VALID) |
    ACHTILECLOCK_FIELD_PUT(ACHTILECLOCK__BAND_TABLEX__TRIM_reset,  ACHTILECLOCK__BAND_TABLEX__TRIM)  |
    ACHTILECLOCK_FIELD_PUT(ACHTILECLOCK__BAND_TABLEX__DRIFT_reset, ACHTILECLOCK__BAND_TABLEX__DRIFT);

/* ---------------------------------------------------------------------------
 * Bus access
 * ------------------------------------------------------------------------- */
static uint32_t read_register(const struct achtileclock *device, uint32_t offset)
{
    const struct achtileclock_bus *bus = device->bus;
    return bus->read32(bus->context, bus->base + offset);
}

static void write_register(const struct achtileclock *device, uint32_t offset, uint32_t value)
{
    const struct achtileclock_bus *bus = device->bus;
    bus->write32(bus->context, bus->base + offset, value);
}

static void wait_cycles(const struct achtileclock *device, uint32_t cycles)
{
    const struct achtileclock_bus *bus = device->bus;
    bus->wait_cycles(bus->context, cycles);
}

static bool bus_complete(const struct achtileclock_bus *bus)
{
    return bus->read32 != NULL && bus->write32 != NULL && bus->wait_cycles != NULL;
}

static enum achtileclock_result check_device(const struct achtileclock *device)
{
    if (device == NULL)
        return ACHTILECLOCK_ERROR_NULL;
    if (device->bus == NULL || !bus_complete(device->bus))
        return ACHTILECLOCK_ERROR_NO_INIT;
    return ACHTILECLOCK_OK;
}

/* Firmware keeps trim tracking on, so every CTRL write sets track. */
static uint32_t ctrl_word(int setting, bool warm)
{
    return ACHTILECLOCK_FIELD_PUT(setting, ACHTILECLOCK__CTRL__SETTING) |
           (warm ? ACHTILECLOCK_CTRL_WARM : 0u) | ACHTILECLOCK_CTRL_TRACK | ACHTILECLOCK_CTRL_ENABLE;
}

static int16_t signed_drift(uint32_t code)
{
    uint32_t width = ACHTILECLOCK__DRIFT__DRIFT_bw;
    uint32_t sign  = 1u << (width - 1u);
    return (int16_t)((int32_t)(code ^ sign) - (int32_t)sign);
}

static void decode_status(uint32_t word, struct achtileclock_status *status)
{
    status->lock      = (word & ACHTILECLOCK_STATUS_LOCK) != 0;
    status->searching = (word & ACHTILECLOCK_STATUS_SEARCHING) != 0;
    status->cal_fail  = (word & ACHTILECLOCK_STATUS_CAL_FAIL) != 0;
    status->lost_lock = (word & ACHTILECLOCK_STATUS_LOST_LOCK) != 0;
    status->end_stop  = (word & ACHTILECLOCK_STATUS_END_STOP) != 0;
    status->band      = (uint8_t)ACHTILECLOCK_FIELD_GET(word, ACHTILECLOCK__STATUS__BAND);
    status->state     = (uint8_t)ACHTILECLOCK_FIELD_GET(word, ACHTILECLOCK__STATUS__STATE);
    status->trim      = (uint16_t)ACHTILECLOCK_FIELD_GET(word, ACHTILECLOCK__STATUS__TRIM);
}

/* ---------------------------------------------------------------------------
 * Lock sequence
 * ------------------------------------------------------------------------- */
static enum achtileclock_result wait_for_lock(struct achtileclock *device, uint32_t budget)
{
    device->polls = 0;
    while (device->polls < budget) {
        uint32_t word = read_register(device, ACHTILECLOCK_STATUS);
        device->polls++;
        if (word & ACHTILECLOCK_STATUS_LOCK)
            return ACHTILECLOCK_OK;
        if (word & ACHTILECLOCK_STATUS_CAL_FAIL)
            return ACHTILECLOCK_ERROR_CAL_FAIL;
        wait_cycles(device, device->poll_cycles);
    }
    return ACHTILECLOCK_ERROR_TIMEOUT;
}

/* Clearing the entry makes the sequencer load band 16 in place of a stored
 * code that has just failed to hold the loop. */
static enum achtileclock_result retry_from_middle(struct achtileclock *device, uint32_t budget)
{
    device->retries++;
    write_register(device, ACHTILECLOCK_BAND_TABLE(device->setting), cleared_entry);
    write_register(device, ACHTILECLOCK_CTRL, ctrl_word(device->setting, false));
    return wait_for_lock(device, budget);
}

/* ---------------------------------------------------------------------------
 * Calls
 * ------------------------------------------------------------------------- */
enum achtileclock_result achtileclock_init(struct achtileclock *device,
                                           const struct achtileclock_bus *bus,
                                           bool clear_bands)
{
    if (device == NULL || bus == NULL || !bus_complete(bus))
        return ACHTILECLOCK_ERROR_NULL;

    device->bus         = bus;
    device->poll_cycles = ACHTILECLOCK_POLL_CYCLES;
    device->setting     = 0;
    device->enabled     = false;
    device->polls       = 0;
    device->retries     = 0;

    write_register(device, ACHTILECLOCK_CTRL, ACHTILECLOCK_CTRL_TRACK);
    write_register(device, ACHTILECLOCK_STATUS, ACHTILECLOCK_STATUS_LOST_LOCK | ACHTILECLOCK_STATUS_END_STOP);
    if (clear_bands)
        for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
            write_register(device, ACHTILECLOCK_BAND_TABLE(k), cleared_entry);
    return ACHTILECLOCK_OK;
}

enum achtileclock_result achtileclock_set_pump_table(struct achtileclock *device,
                                                     const uint8_t codes[ACHTILECLOCK_SETTINGS])
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;
    if (codes == NULL)
        return ACHTILECLOCK_ERROR_NULL;

    /* Code 0 turns the pump off, so the loop could never lock. */
    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
        if (codes[k] == 0 || codes[k] > ACHTILECLOCK_PUMP_CODE_MAX)
            return ACHTILECLOCK_ERROR_PUMP_CODE;

    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
        write_register(device, ACHTILECLOCK_PUMP_TABLE(k), codes[k]);
    return ACHTILECLOCK_OK;
}

enum achtileclock_result achtileclock_lock(struct achtileclock *device, int setting,
                                           bool warm, uint32_t budget)
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;
    if (setting < 0 || setting >= ACHTILECLOCK_SETTINGS)
        return ACHTILECLOCK_ERROR_SETTING;
    if (budget == 0)
        return ACHTILECLOCK_ERROR_BUDGET;

    device->setting = setting;
    device->enabled = true;
    device->retries = 0;
    write_register(device, ACHTILECLOCK_CTRL, ctrl_word(setting, warm));

    result = wait_for_lock(device, budget);
    if (result == ACHTILECLOCK_ERROR_CAL_FAIL)
        result = retry_from_middle(device, budget);
    return result;
}

enum achtileclock_result achtileclock_service(struct achtileclock *device, uint32_t budget)
{
    enum achtileclock_result result = check_device(device);
    struct achtileclock_status status;

    if (result != ACHTILECLOCK_OK)
        return result;
    if (budget == 0)
        return ACHTILECLOCK_ERROR_BUDGET;
    if (!device->enabled)
        return ACHTILECLOCK_ERROR_NOT_ENABLED;

    device->retries = 0;
    decode_status(read_register(device, ACHTILECLOCK_STATUS), &status);
    if (status.lock && !status.lost_lock)
        return ACHTILECLOCK_OK;

    /* The sequencer may have relocked at its stored code already, but that
     * code has lost lock once and is searched again from the middle. */
    if (status.lost_lock)
        write_register(device, ACHTILECLOCK_STATUS, ACHTILECLOCK_STATUS_LOST_LOCK);
    result = retry_from_middle(device, budget);
    if (result != ACHTILECLOCK_OK && status.lost_lock)
        result = ACHTILECLOCK_ERROR_LOST_LOCK;
    return result;
}

enum achtileclock_result achtileclock_read_status(struct achtileclock *device,
                                                  struct achtileclock_status *status)
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;
    if (status == NULL)
        return ACHTILECLOCK_ERROR_NULL;

    decode_status(read_register(device, ACHTILECLOCK_STATUS), status);
    return ACHTILECLOCK_OK;
}

enum achtileclock_result achtileclock_read_bands(struct achtileclock *device,
                                                 struct achtileclock_band bands[ACHTILECLOCK_SETTINGS])
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;
    if (bands == NULL)
        return ACHTILECLOCK_ERROR_NULL;

    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++) {
        uint32_t word = read_register(device, ACHTILECLOCK_BAND_TABLE(k));
        bands[k].code  = (uint8_t)ACHTILECLOCK_FIELD_GET(word, ACHTILECLOCK__BAND_TABLEX__CODE);
        bands[k].valid = (word & ACHTILECLOCK_BAND_VALID) != 0;
        bands[k].trim  = (uint16_t)ACHTILECLOCK_FIELD_GET(word, ACHTILECLOCK__BAND_TABLEX__TRIM);
        bands[k].drift = signed_drift(ACHTILECLOCK_FIELD_GET(word, ACHTILECLOCK__BAND_TABLEX__DRIFT));
    }
    return ACHTILECLOCK_OK;
}

/* ---------------------------------------------------------------------------
 * Fine trim
 * ------------------------------------------------------------------------- */
enum achtileclock_result achtileclock_read_trim(struct achtileclock *device, uint16_t *trim)
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;
    if (trim == NULL)
        return ACHTILECLOCK_ERROR_NULL;

    *trim = (uint16_t)ACHTILECLOCK_FIELD_GET(read_register(device, ACHTILECLOCK_STATUS),
                                             ACHTILECLOCK__STATUS__TRIM);
    return ACHTILECLOCK_OK;
}

enum achtileclock_result achtileclock_read_end_stop(struct achtileclock *device, bool *end_stop)
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;
    if (end_stop == NULL)
        return ACHTILECLOCK_ERROR_NULL;

    *end_stop = (read_register(device, ACHTILECLOCK_STATUS) & ACHTILECLOCK_STATUS_END_STOP) != 0;
    return ACHTILECLOCK_OK;
}

/* Only the end_stop bit is written, so lost_lock keeps its record. */
enum achtileclock_result achtileclock_clear_end_stop(struct achtileclock *device)
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;

    write_register(device, ACHTILECLOCK_STATUS, ACHTILECLOCK_STATUS_END_STOP);
    return ACHTILECLOCK_OK;
}

enum achtileclock_result achtileclock_read_drift(struct achtileclock *device, int16_t *drift)
{
    enum achtileclock_result result = check_device(device);
    if (result != ACHTILECLOCK_OK)
        return result;
    if (drift == NULL)
        return ACHTILECLOCK_ERROR_NULL;

    *drift = signed_drift(ACHTILECLOCK_FIELD_GET(read_register(device, ACHTILECLOCK_DRIFT),
                                                 ACHTILECLOCK__DRIFT__DRIFT));
    return ACHTILECLOCK_OK;
}

const char *achtileclock_result_name(enum achtileclock_result result)
{
    switch (result) {
    case ACHTILECLOCK_OK:                return "ok";
    case ACHTILECLOCK_ERROR_NULL:        return "null pointer";
    case ACHTILECLOCK_ERROR_SETTING:     return "setting outside 0 to 12";
    case ACHTILECLOCK_ERROR_PUMP_CODE:   return "pump code outside 1 to 31";
    case ACHTILECLOCK_ERROR_BUDGET:      return "poll budget of zero";
    case ACHTILECLOCK_ERROR_NO_INIT:     return "device not initialised";
    case ACHTILECLOCK_ERROR_NOT_ENABLED: return "loop not enabled";
    case ACHTILECLOCK_ERROR_TIMEOUT:     return "lock timeout";
    case ACHTILECLOCK_ERROR_CAL_FAIL:    return "calibration failed";
    case ACHTILECLOCK_ERROR_LOST_LOCK:   return "lock lost and not regained";
    }
    return "unknown result";
}
