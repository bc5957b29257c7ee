/* ---------------------------------------------------------------------------
 * bringup_cases.c  self-checking cases for the bring-up driver
 * ------------------------------------------------------------------------- */
#include "platform.h"

#include <limits.h>
#include <stdarg.h>
#include <stdio.h>
#include <string.h>

#define COLD_START_US   15.0    /* the specification's cold start limit */
#define RELOCK_US       1.5     /* the specification's relock limit */
#define COLD_POLLS      2000u
#define RELOCK_POLLS    500u
#define SETTLE_CYCLES   100u
#define STUCK_EDGES     1000000u
#define PRELOAD_BAND    20
#define TOP_BAND        31

#define RAMP_SETTING    0
#define RAMP_K_PER_US   1.65
#define RAMP_FROM_C     25.0
#define RAMP_TO_C       125.0
#define CENTRED_CYCLES  600u
#define RAMP_CHUNK      1000u
#define F_REF_MHZ       250.0

/* ---------------------------------------------------------------------------
 * Case records
 * ------------------------------------------------------------------------- */
struct result {
    const char *name;
    char        problem[200];
    char        notes[400];
    int         failed;
};

static int passed;
static int failed;

static void start_case(struct result *case_result, const char *name)
{
    memset(case_result, 0, sizeof *case_result);
    case_result->name = name;
    platform_clear_counts();
}

static int check(struct result *case_result, int condition, const char *format, ...)
{
    va_list arguments;

    if (condition || case_result->failed)
        return condition;
    case_result->failed = 1;
    va_start(arguments, format);
    vsnprintf(case_result->problem, sizeof case_result->problem, format, arguments);
    va_end(arguments);
    return condition;
}

static void note(struct result *case_result, const char *format, ...)
{
    size_t  used = strlen(case_result->notes);
    va_list arguments;

    if (used > 0 && used + 2 < sizeof case_result->notes) {
        strcat(case_result->notes, ", ");
        used += 2;
    }
    va_start(arguments, format);
    vsnprintf(case_result->notes + used, sizeof case_result->notes - used, format, arguments);
    va_end(arguments);
}

static void finish_case(struct result *case_result)
{
    check(case_result, platform.bad_addresses == 0, "%u accesses outside the register window",
          platform.bad_addresses);
    if (case_result->failed) {
        failed++;
        printf("case %s FAIL: %s\n", case_result->name, case_result->problem);
    } else {
        passed++;
        printf("case %s pass (%s)\n", case_result->name, case_result->notes);
    }
    fflush(stdout);
}

static int expect(struct result *case_result, enum achtileclock_result got,
                  enum achtileclock_result wanted, const char *call)
{
    return check(case_result, got == wanted, "%s returned \"%s\", expected \"%s\"", call,
                 achtileclock_result_name(got), achtileclock_result_name(wanted));
}

/* A refused call must leave the bus untouched. */
static int refused(struct result *case_result, enum achtileclock_result got,
                   enum achtileclock_result wanted, const char *call)
{
    unsigned writes = platform.writes;
    unsigned reads  = platform.reads;

    platform.writes = 0;
    platform.reads  = 0;
    return expect(case_result, got, wanted, call) &&
           check(case_result, writes == 0 && reads == 0, "%s made %u writes and %u reads", call,
                 writes, reads);
}

/* ---------------------------------------------------------------------------
 * Helpers
 * ------------------------------------------------------------------------- */
static struct achtileclock device;
static int                 cold_band[ACHTILECLOCK_SETTINGS];

static enum achtileclock_result fresh_start(void)
{
    enum achtileclock_result result;

    platform_reset_logic();
    result = achtileclock_init(&device, &platform.bus, true);
    if (result == ACHTILECLOCK_OK)
        result = achtileclock_set_pump_table(&device, achtileclock_default_pump);
    platform_clear_counts();
    return result;
}

static double since_last_ctrl_write(void)
{
    unsigned last = platform.ctrl_writes - 1;
    if (platform.ctrl_writes == 0 || last >= PLATFORM_CTRL_LOG)
        return -1.0;
    return platform_microseconds(platform.ctrl_log[last].time_fs, platform.now.time_fs);
}

static struct achtileclock_status status_now(struct result *case_result)
{
    struct achtileclock_status status;
    memset(&status, 0, sizeof status);
    expect(case_result, achtileclock_read_status(&device, &status), ACHTILECLOCK_OK, "read_status");
    return status;
}

/* ---------------------------------------------------------------------------
 * Cold start from reset
 * ------------------------------------------------------------------------- */
static void cold_start(int setting)
{
    struct result              case_result;
    struct achtileclock_band   bands[ACHTILECLOCK_SETTINGS];
    struct achtileclock_status status;
    char                       name[40];
    double                     lock_us;

    snprintf(name, sizeof name, "cold_start_setting_%d", setting);
    start_case(&case_result, name);
    cold_band[setting] = -1;

    if (!expect(&case_result, fresh_start(), ACHTILECLOCK_OK, "reset and init"))
        goto done;
    if (!expect(&case_result, achtileclock_lock(&device, setting, false, COLD_POLLS), ACHTILECLOCK_OK,
                "lock"))
        goto done;
    lock_us = since_last_ctrl_write();

    check(&case_result, platform.ctrl_writes == 1, "%u CTRL writes", platform.ctrl_writes);
    check(&case_result, platform.ctrl_log[0].band == ACHTILECLOCK_MID_BAND &&
                        platform.ctrl_log[0].state == ACHTILECLOCK_STATE_PRESET,
          "search started in state %d at band %d", platform.ctrl_log[0].state, platform.ctrl_log[0].band);
    check(&case_result, lock_us > 0.0 && lock_us <= COLD_START_US, "lock after %.2f us", lock_us);

    status = status_now(&case_result);
    check(&case_result, status.lock && status.state == ACHTILECLOCK_STATE_LOCKED && !status.lost_lock,
          "STATUS lock %d state %d lost_lock %d", status.lock, status.state, status.lost_lock);
    expect(&case_result, achtileclock_read_bands(&device, bands), ACHTILECLOCK_OK, "read_bands");
    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
        if (k == setting)
            check(&case_result, bands[k].valid && bands[k].code == status.band,
                  "BAND_TABLE[%d] holds %d (valid %d), band is %d", k, bands[k].code, bands[k].valid,
                  status.band);
        else
            check(&case_result, !bands[k].valid, "BAND_TABLE[%d] valid after a cold start at %d", k,
                  setting);

    cold_band[setting] = status.band;
    note(&case_result, "N = %d, band %d, lock %.3f us after the write, %u polls",
         ACHTILECLOCK_N_MIN + setting, status.band, lock_us, device.polls);
done:
    finish_case(&case_result);
}

static void bands_follow_setting(void)
{
    struct result case_result;

    start_case(&case_result, "bands_rise_with_setting");
    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
        check(&case_result, cold_band[k] >= 0, "setting %d has no band", k);
    for (int k = 1; k < ACHTILECLOCK_SETTINGS; k++)
        check(&case_result, cold_band[k] >= cold_band[k - 1], "band %d at setting %d below band %d at %d",
              cold_band[k], k, cold_band[k - 1], k - 1);
    check(&case_result, cold_band[ACHTILECLOCK_SETTINGS - 1] > cold_band[0], "bands never rise");
    note(&case_result, "bands %d to %d", cold_band[0], cold_band[ACHTILECLOCK_SETTINGS - 1]);
    finish_case(&case_result);
}

/* ---------------------------------------------------------------------------
 * DVFS relock
 * ------------------------------------------------------------------------- */
static void first_visits(void)
{
    struct result            case_result;
    struct achtileclock_band bands[ACHTILECLOCK_SETTINGS];

    start_case(&case_result, "first_visits");
    if (!expect(&case_result, fresh_start(), ACHTILECLOCK_OK, "reset and init"))
        goto done;
    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
        if (!expect(&case_result, achtileclock_lock(&device, k, false, COLD_POLLS), ACHTILECLOCK_OK, "lock"))
            goto done;
    expect(&case_result, achtileclock_read_bands(&device, bands), ACHTILECLOCK_OK, "read_bands");
    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
        check(&case_result, bands[k].valid && bands[k].code == cold_band[k],
              "BAND_TABLE[%d] holds %d (valid %d), cold start found %d", k, bands[k].code, bands[k].valid,
              cold_band[k]);
    note(&case_result, "13 settings searched in turn, the table matches the cold starts");
done:
    finish_case(&case_result);
}

static void relock(int from, int to, int warm)
{
    struct result              case_result;
    struct achtileclock_status status;
    char                       name[48];
    double                     relock_us;
    int                        entry_state = warm ? ACHTILECLOCK_STATE_SETTLE : ACHTILECLOCK_STATE_PRESET;

    snprintf(name, sizeof name, "relock_%s_%d_to_%d", warm ? "warm" : "cold", from, to);
    start_case(&case_result, name);

    status = status_now(&case_result);
    if (!check(&case_result, status.lock, "not locked before the change"))
        goto done;
    platform_clear_counts();
    if (!expect(&case_result, achtileclock_lock(&device, to, warm, RELOCK_POLLS), ACHTILECLOCK_OK, "lock"))
        goto done;
    relock_us = since_last_ctrl_write();

    check(&case_result, platform.ctrl_writes == 1, "%u CTRL writes", platform.ctrl_writes);
    check(&case_result, platform.ctrl_log[0].state == entry_state && platform.ctrl_log[0].band == cold_band[to],
          "write entered state %d at band %d, stored code %d", platform.ctrl_log[0].state,
          platform.ctrl_log[0].band, cold_band[to]);
    check(&case_result, relock_us > 0.0 && relock_us <= RELOCK_US, "relock after %.3f us", relock_us);
    status = status_now(&case_result);
    check(&case_result, status.lock && status.band == cold_band[to], "band %d after the relock, stored %d",
          status.band, cold_band[to]);
    note(&case_result, "N = %d to %d, band %d, relock %.3f us after the write", ACHTILECLOCK_N_MIN + from,
         ACHTILECLOCK_N_MIN + to, status.band, relock_us);
done:
    finish_case(&case_result);
}

/* ---------------------------------------------------------------------------
 * Refused arguments
 * ------------------------------------------------------------------------- */
static void refused_settings(void)
{
    static const int settings[] = { 13, 16, 255, INT_MAX, -1, INT_MIN };
    struct result    case_result;
    char             call[48];

    start_case(&case_result, "refused_settings");
    for (size_t i = 0; i < sizeof settings / sizeof settings[0]; i++)
        for (int warm = 0; warm <= 1; warm++) {
            snprintf(call, sizeof call, "lock(%d, %s)", settings[i], warm ? "warm" : "cold");
            refused(&case_result, achtileclock_lock(&device, settings[i], warm, COLD_POLLS),
                    ACHTILECLOCK_ERROR_SETTING, call);
        }
    refused(&case_result, achtileclock_lock(&device, 0, false, 0), ACHTILECLOCK_ERROR_BUDGET, "lock budget 0");
    refused(&case_result, achtileclock_service(&device, 0), ACHTILECLOCK_ERROR_BUDGET, "service budget 0");
    note(&case_result, "settings 13, 16, 255, INT_MAX, -1 and INT_MIN, cold and warm, and a budget of 0, "
         "no bus access");
    finish_case(&case_result);
}

static void refused_pointers(void)
{
    struct result              case_result;
    struct achtileclock        blank;
    struct achtileclock_bus    partial;
    struct achtileclock_status status;
    struct achtileclock_band   bands[ACHTILECLOCK_SETTINGS];

    start_case(&case_result, "refused_null_pointers");
    memset(&blank, 0, sizeof blank);

    refused(&case_result, achtileclock_init(NULL, &platform.bus, true), ACHTILECLOCK_ERROR_NULL, "init(NULL device)");
    refused(&case_result, achtileclock_init(&blank, NULL, true), ACHTILECLOCK_ERROR_NULL, "init(NULL bus)");
    partial = platform.bus;
    partial.read32 = NULL;
    refused(&case_result, achtileclock_init(&blank, &partial, true), ACHTILECLOCK_ERROR_NULL, "init(NULL read32)");
    partial = platform.bus;
    partial.write32 = NULL;
    refused(&case_result, achtileclock_init(&blank, &partial, true), ACHTILECLOCK_ERROR_NULL, "init(NULL write32)");
    partial = platform.bus;
    partial.wait_cycles = NULL;
    refused(&case_result, achtileclock_init(&blank, &partial, true), ACHTILECLOCK_ERROR_NULL,
            "init(NULL wait_cycles)");

    refused(&case_result, achtileclock_set_pump_table(NULL, achtileclock_default_pump), ACHTILECLOCK_ERROR_NULL,
            "set_pump_table(NULL device)");
    refused(&case_result, achtileclock_set_pump_table(&device, NULL), ACHTILECLOCK_ERROR_NULL,
            "set_pump_table(NULL codes)");
    refused(&case_result, achtileclock_lock(NULL, 0, false, COLD_POLLS), ACHTILECLOCK_ERROR_NULL, "lock(NULL)");
    refused(&case_result, achtileclock_service(NULL, COLD_POLLS), ACHTILECLOCK_ERROR_NULL, "service(NULL)");
    refused(&case_result, achtileclock_read_status(NULL, &status), ACHTILECLOCK_ERROR_NULL,
            "read_status(NULL device)");
    refused(&case_result, achtileclock_read_status(&device, NULL), ACHTILECLOCK_ERROR_NULL,
            "read_status(NULL status)");
    refused(&case_result, achtileclock_read_bands(NULL, bands), ACHTILECLOCK_ERROR_NULL, "read_bands(NULL device)");
    refused(&case_result, achtileclock_read_bands(&device, NULL), ACHTILECLOCK_ERROR_NULL, "read_bands(NULL bands)");

    refused(&case_result, achtileclock_lock(&blank, 0, false, COLD_POLLS), ACHTILECLOCK_ERROR_NO_INIT,
            "lock before init");
    refused(&case_result, achtileclock_read_status(&blank, &status), ACHTILECLOCK_ERROR_NO_INIT,
            "read_status before init");
    note(&case_result, "13 null pointers and 2 calls before init, no bus access");
    finish_case(&case_result);
}

static void pump_table(void)
{
    static const uint8_t zero_code[ACHTILECLOCK_SETTINGS]  = { 12, 13, 14, 15, 16, 0, 18, 19, 20, 21, 22, 23, 24 };
    static const uint8_t high_code[ACHTILECLOCK_SETTINGS]  = { 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 32 };
    static const uint8_t byte_code[ACHTILECLOCK_SETTINGS]  = { 255, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24 };
    static const uint8_t reversed[ACHTILECLOCK_SETTINGS]   = { 24, 23, 22, 21, 20, 19, 18, 17, 16, 15, 14, 13, 12 };
    struct result        case_result;

    start_case(&case_result, "pump_table");
    refused(&case_result, achtileclock_set_pump_table(&device, zero_code), ACHTILECLOCK_ERROR_PUMP_CODE, "code 0");
    refused(&case_result, achtileclock_set_pump_table(&device, high_code), ACHTILECLOCK_ERROR_PUMP_CODE, "code 32");
    refused(&case_result, achtileclock_set_pump_table(&device, byte_code), ACHTILECLOCK_ERROR_PUMP_CODE, "code 255");

    expect(&case_result, achtileclock_set_pump_table(&device, reversed), ACHTILECLOCK_OK, "set_pump_table");
    for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++) {
        uint32_t word = platform.bus.read32(platform.bus.context, PLATFORM_BASE + ACHTILECLOCK_PUMP_TABLE(k));
        check(&case_result, word == reversed[k], "PUMP_TABLE[%d] reads %u, wrote %u", k, word, reversed[k]);
    }
    expect(&case_result, achtileclock_set_pump_table(&device, achtileclock_default_pump), ACHTILECLOCK_OK,
           "set_pump_table default");
    check(&case_result, platform.writes == 2 * ACHTILECLOCK_SETTINGS, "%u writes for two tables", platform.writes);
    note(&case_result, "codes 0, 32 and 255 refused with no bus access, a reversed table reads back");
    finish_case(&case_result);
}

/* ---------------------------------------------------------------------------
 * Lock failures
 * ------------------------------------------------------------------------- */
static void lock_timeout(void)
{
    struct result              case_result;
    struct achtileclock_status status;

    start_case(&case_result, "lock_timeout");
    if (!expect(&case_result, fresh_start(), ACHTILECLOCK_OK, "reset and init"))
        goto done;
    expect(&case_result, achtileclock_lock(&device, 12, false, 1), ACHTILECLOCK_ERROR_TIMEOUT, "lock with 1 poll");
    check(&case_result, device.polls == 1 && platform.ctrl_writes == 1, "%u polls and %u CTRL writes",
          device.polls, platform.ctrl_writes);
    status = status_now(&case_result);
    check(&case_result, status.searching && !status.lock, "STATUS searching %d lock %d", status.searching,
          status.lock);
    expect(&case_result, achtileclock_lock(&device, 12, false, COLD_POLLS), ACHTILECLOCK_OK, "lock after the timeout");
    note(&case_result, "1 poll gives a timeout while searching, a full budget then locks");
done:
    finish_case(&case_result);
}

static void loss_of_lock(void)
{
    struct result              case_result;
    struct achtileclock_status status;
    double                     relock_us;
    int                        band;

    start_case(&case_result, "loss_of_lock_retry");
    if (!expect(&case_result, fresh_start(), ACHTILECLOCK_OK, "reset and init") ||
        !expect(&case_result, achtileclock_lock(&device, 12, false, COLD_POLLS), ACHTILECLOCK_OK, "lock"))
        goto done;
    band = status_now(&case_result).band;

    platform_clear_counts();
    expect(&case_result, achtileclock_service(&device, RELOCK_POLLS), ACHTILECLOCK_OK, "service while locked");
    check(&case_result, platform.writes == 0 && device.retries == 0, "%u writes while locked", platform.writes);

    platform_skip_fb(1);
    platform_wait(SETTLE_CYCLES);
    status = status_now(&case_result);
    check(&case_result, status.lost_lock, "STATUS.lost_lock not set after a skipped fb edge");

    platform_clear_counts();
    if (!expect(&case_result, achtileclock_service(&device, COLD_POLLS), ACHTILECLOCK_OK, "service"))
        goto done;
    relock_us = since_last_ctrl_write();
    check(&case_result, device.retries == 1 && platform.ctrl_writes == 1, "%u retries and %u CTRL writes",
          device.retries, platform.ctrl_writes);
    check(&case_result, platform.ctrl_log[0].band == ACHTILECLOCK_MID_BAND &&
                        platform.ctrl_log[0].state == ACHTILECLOCK_STATE_PRESET,
          "retry started in state %d at band %d", platform.ctrl_log[0].state, platform.ctrl_log[0].band);
    status = status_now(&case_result);
    check(&case_result, status.lock && !status.lost_lock && status.band == band,
          "after the retry lock %d lost_lock %d band %d (band %d before)", status.lock, status.lost_lock,
          status.band, band);
    note(&case_result, "lost_lock seen, retry from band 16 relocked at band %d in %.3f us", status.band, relock_us);
done:
    finish_case(&case_result);
}

static void loss_of_lock_held(void)
{
    struct result              case_result;
    struct achtileclock_status status;
    double                     fail_us;

    start_case(&case_result, "loss_of_lock_error");
    status = status_now(&case_result);
    if (!check(&case_result, status.lock, "not locked before the stuck fb"))
        goto done;

    platform_skip_fb(STUCK_EDGES);
    platform_wait(SETTLE_CYCLES);
    platform_clear_counts();
    expect(&case_result, achtileclock_service(&device, COLD_POLLS), ACHTILECLOCK_ERROR_LOST_LOCK, "service");
    fail_us = since_last_ctrl_write();
    check(&case_result, device.retries == 1 && platform.ctrl_writes == 1, "%u retries and %u CTRL writes",
          device.retries, platform.ctrl_writes);
    check(&case_result, platform.ctrl_log[0].band == ACHTILECLOCK_MID_BAND, "retry started at band %d",
          platform.ctrl_log[0].band);
    status = status_now(&case_result);
    check(&case_result, status.cal_fail && status.state == ACHTILECLOCK_STATE_FAIL, "STATUS cal_fail %d state %d",
          status.cal_fail, status.state);

    platform_skip_fb(0);
    expect(&case_result, achtileclock_lock(&device, 12, false, COLD_POLLS), ACHTILECLOCK_OK,
           "lock once fb returns");
    note(&case_result, "fb held off, the retry from band 16 ended in FAIL %.3f us after its write", fail_us);
done:
    finish_case(&case_result);
}

static void not_enabled(void)
{
    struct result case_result;

    start_case(&case_result, "service_before_lock");
    if (expect(&case_result, fresh_start(), ACHTILECLOCK_OK, "reset and init"))
        refused(&case_result, achtileclock_service(&device, COLD_POLLS), ACHTILECLOCK_ERROR_NOT_ENABLED,
                "service before lock");
    note(&case_result, "refused with no bus access");
    finish_case(&case_result);
}

/* ---------------------------------------------------------------------------
 * Calibration failure
 * ------------------------------------------------------------------------- */
static void calibration_failure(void)
{
    struct result              case_result;
    struct achtileclock_status status;
    struct achtileclock_band   bands[ACHTILECLOCK_SETTINGS];
    int                        setting = ACHTILECLOCK_SETTINGS - 1;
    double                     fail_us;

    start_case(&case_result, "calibration_failure_retry");
    if (!expect(&case_result, fresh_start(), ACHTILECLOCK_OK, "reset and init"))
        goto done;

    /* A stored code apart from 16 shows which attempt started where. */
    platform.bus.write32(platform.bus.context, PLATFORM_BASE + ACHTILECLOCK_BAND_TABLE(setting),
                         ACHTILECLOCK_BAND_VALID | PRELOAD_BAND |
                         ACHTILECLOCK_FIELD_PUT(ACHTILECLOCK_TRIM_MID, ACHTILECLOCK__BAND_TABLEX__TRIM));
    platform_clear_counts();

    expect(&case_result, achtileclock_lock(&device, setting, false, COLD_POLLS), ACHTILECLOCK_ERROR_CAL_FAIL,
           "lock");
    fail_us = since_last_ctrl_write();
    check(&case_result, device.retries == 1 && platform.ctrl_writes == 2, "%u retries and %u CTRL writes",
          device.retries, platform.ctrl_writes);
    check(&case_result, platform.ctrl_log[0].band == PRELOAD_BAND && platform.ctrl_log[1].band == ACHTILECLOCK_MID_BAND,
          "attempts started at bands %d and %d", platform.ctrl_log[0].band, platform.ctrl_log[1].band);
    status = status_now(&case_result);
    check(&case_result, status.cal_fail && status.state == ACHTILECLOCK_STATE_FAIL && status.band == TOP_BAND &&
                        !status.lock,
          "STATUS cal_fail %d state %d band %d lock %d", status.cal_fail, status.state, status.band, status.lock);
    expect(&case_result, achtileclock_read_bands(&device, bands), ACHTILECLOCK_OK, "read_bands");
    check(&case_result, !bands[setting].valid, "BAND_TABLE[%d] valid after FAIL", setting);
    note(&case_result, "first attempt from band %d, retry from band 16 written %.3f us later, cal_fail "
         "%.3f us after the retry at band %d", PRELOAD_BAND,
         platform_microseconds(platform.ctrl_log[0].time_fs, platform.ctrl_log[1].time_fs), fail_us, status.band);
done:
    finish_case(&case_result);
}

/* ---------------------------------------------------------------------------
 * Temperature ramp while tracking
 * ------------------------------------------------------------------------- */
static void lock_through_ramp(void)
{
    struct result              case_result;
    struct achtileclock_status before;
    struct achtileclock_status after;
    uint32_t                   ramp_cycles;
    int16_t                    drift_before;
    int16_t                    drift_after;
    bool                       end_stop;
    int                        steps;

    start_case(&case_result, "lock_held_through_ramp");
    if (!expect(&case_result, fresh_start(), ACHTILECLOCK_OK, "reset and init"))
        goto done;

    /* lock, then let centring end */
    if (!expect(&case_result, achtileclock_lock(&device, RAMP_SETTING, false, COLD_POLLS), ACHTILECLOCK_OK,
                "lock"))
        goto done;
    platform_wait(CENTRED_CYCLES);
    if (!expect(&case_result, achtileclock_read_status(&device, &before), ACHTILECLOCK_OK, "status") ||
        !expect(&case_result, achtileclock_read_drift(&device, &drift_before), ACHTILECLOCK_OK, "drift"))
        goto done;

    /* ramp with lock held */
    platform_hold_lock(1);
    platform_ramp(RAMP_K_PER_US, RAMP_TO_C);
    ramp_cycles = (uint32_t)((RAMP_TO_C - RAMP_FROM_C) / RAMP_K_PER_US * F_REF_MHZ) + 200u;
    for (uint32_t waited = 0; waited < ramp_cycles; waited += RAMP_CHUNK) {
        platform_wait(RAMP_CHUNK);
        if (!expect(&case_result, achtileclock_read_status(&device, &after), ACHTILECLOCK_OK, "status"))
            goto done;
        if (!check(&case_result, after.lock, "lock low %u cycles into the ramp", waited))
            goto done;
    }
    platform_hold_lock(0);

    if (!expect(&case_result, achtileclock_read_status(&device, &after), ACHTILECLOCK_OK, "status") ||
        !expect(&case_result, achtileclock_read_drift(&device, &drift_after), ACHTILECLOCK_OK, "drift") ||
        !expect(&case_result, achtileclock_read_end_stop(&device, &end_stop), ACHTILECLOCK_OK, "end stop"))
        goto done;
    steps = (int)after.trim - (int)before.trim;
    check(&case_result, !end_stop, "end_stop set, trim %u", after.trim);
    check(&case_result, after.band == before.band, "band %u before the ramp, %u after", before.band, after.band);
    check(&case_result, steps != 0, "trim stayed at %u", after.trim);
    check(&case_result, drift_after - drift_before == steps, "DRIFT moved by %d for %d trim steps",
          drift_after - drift_before, steps);
    note(&case_result, "N = %d, band %u, %.0f to %.0f C at %.2f K/us, trim %u to %u, DRIFT %d to %d",
         ACHTILECLOCK_N_MIN + RAMP_SETTING, after.band, RAMP_FROM_C, RAMP_TO_C, RAMP_K_PER_US,
         before.trim, after.trim, drift_before, drift_after);
done:
    platform_hold_lock(0);
    finish_case(&case_result);
}

/* ---------------------------------------------------------------------------
 * Suites
 * ------------------------------------------------------------------------- */
int bringup_cases(const char *suite)
{
    if (strcmp(suite, "typical") == 0) {
        for (int k = 0; k < ACHTILECLOCK_SETTINGS; k++)
            cold_start(k);
        bands_follow_setting();

        first_visits();
        relock(12, 0, 0);
        relock(0, 6, 0);
        relock(6, 12, 0);
        relock(12, 11, 1);
        relock(11, 10, 1);
        relock(10, 6, 1);

        refused_settings();
        refused_pointers();
        pump_table();
        not_enabled();
        lock_timeout();
        loss_of_lock();
        loss_of_lock_held();
        lock_through_ramp();
    } else if (strcmp(suite, "cal_fail") == 0) {
        calibration_failure();
    } else {
        printf("unknown suite %s\n", suite);
        failed++;
    }

    printf("suite %s passed = %d\n", suite, passed);
    printf("suite %s failed = %d\n", suite, failed);
    fflush(stdout);
    return failed;
}
