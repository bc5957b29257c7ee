/* ---------------------------------------------------------------------------
 * driver_registers.c  driver field coding against a register array
 * ------------------------------------------------------------------------- */
#include "achtileclock.h"

#include <stdio.h>

#define BASE   0x1000u
#define WORDS  64u
#define WRITES 64u

/* ---------------------------------------------------------------------------
 * Register array bus
 * ------------------------------------------------------------------------- */
struct fake {
    uint32_t words[WORDS];
    uint32_t write_address[WRITES];
    uint32_t write_value[WRITES];
    unsigned writes;
    unsigned bad;
};

static uint32_t fake_read32(void *context, uint32_t address)
{
    struct fake *fake = context;
    uint32_t     index = (address - BASE) / 4u;
    if (address < BASE || index >= WORDS) {
        fake->bad++;
        return 0u;
    }
    return fake->words[index];
}

/* Writes are logged, not stored, so a read returns what the check set up. */
static void fake_write32(void *context, uint32_t address, uint32_t value)
{
    struct fake *fake = context;
    if (fake->writes < WRITES) {
        fake->write_address[fake->writes] = address - BASE;
        fake->write_value[fake->writes]   = value;
    }
    fake->writes++;
}

static void fake_wait(void *context, uint32_t cycles)
{
    (void)context;
    (void)cycles;
}

static int failures;

static void check(int condition, const char *what)
{
    if (!condition) {
        failures++;
        printf("FAIL: %s\n", what);
    }
}

/* ---------------------------------------------------------------------------
 * Checks
 * ------------------------------------------------------------------------- */
int main(void)
{
    struct fake                fake = { 0 };
    struct achtileclock_bus    bus  = { fake_read32, fake_write32, fake_wait, &fake, BASE };
    struct achtileclock        device;
    struct achtileclock_status status;
    struct achtileclock_band   bands[ACHTILECLOCK_SETTINGS];
    uint16_t                   trim = 0;
    int16_t                    drift = 0;
    bool                       end_stop = false;

    /* Addresses */
    check(ACHTILECLOCK_CTRL == 0x00u && ACHTILECLOCK_STATUS == 0x04u && ACHTILECLOCK_DRIFT == 0x08u,
          "CTRL, STATUS and DRIFT at 0x00, 0x04 and 0x08");
    check(ACHTILECLOCK_BAND_TABLE(0) == 0x10u && ACHTILECLOCK_BAND_TABLE(12) == 0x40u, "BAND_TABLE at 0x10 to 0x40");
    check(ACHTILECLOCK_PUMP_TABLE(0) == 0x50u && ACHTILECLOCK_PUMP_TABLE(12) == 0x80u, "PUMP_TABLE at 0x50 to 0x80");
    check(ACHTILECLOCK_SETTINGS == 13 && ACHTILECLOCK_MID_BAND == 16 && ACHTILECLOCK_TRIM_MID == 480,
          "13 settings, band 16 and trim 480 at reset");
    check(achtileclock_default_pump[0] == 12 && achtileclock_default_pump[12] == 24, "pump codes 12 to 24");

    /* Every CTRL write sets track, and init clears entries to trim 480 */
    check(achtileclock_init(&device, &bus, true) == ACHTILECLOCK_OK, "init");
    check(fake.write_address[0] == 0x00u && fake.write_value[0] == 0x4u, "init writes CTRL with track alone");
    check(fake.write_address[1] == 0x04u && fake.write_value[1] == 0x18u, "init clears lost_lock and end_stop");
    check(fake.write_address[2] == 0x10u && fake.write_value[2] == (480u << 12), "init clears BAND_TABLE[0]");
    check(fake.write_address[14] == 0x40u && fake.write_value[14] == (480u << 12), "init clears BAND_TABLE[12]");

    fake.writes = 0;
    fake.words[1] = ACHTILECLOCK_STATUS_LOCK;
    check(achtileclock_lock(&device, 12, true, 4) == ACHTILECLOCK_OK, "lock");
    check(fake.write_address[0] == 0x00u && fake.write_value[0] == 0xc07u, "lock writes setting 12, track, warm, enable");

    /* Status fields, unequal values so a swapped field shows */
    fake.words[1] = (700u << 20) | (6u << 16) | (23u << 8) | 0x10u | 0x8u | 0x1u;
    check(achtileclock_read_status(&device, &status) == ACHTILECLOCK_OK, "read_status");
    check(status.trim == 700 && status.state == ACHTILECLOCK_STATE_CENTRE && status.band == 23,
          "STATUS trim 700, state CENTRE, band 23");
    check(status.lock && !status.searching && !status.cal_fail && status.lost_lock && status.end_stop,
          "STATUS flags");
    check(achtileclock_read_trim(&device, &trim) == ACHTILECLOCK_OK && trim == 700, "read_trim 700");

    /* End stop read and cleared alone */
    check(achtileclock_read_end_stop(&device, &end_stop) == ACHTILECLOCK_OK && end_stop, "end_stop read as set");
    fake.words[1] = 0x8u;
    check(achtileclock_read_end_stop(&device, &end_stop) == ACHTILECLOCK_OK && !end_stop, "end_stop read as clear");
    fake.writes = 0;
    check(achtileclock_clear_end_stop(&device) == ACHTILECLOCK_OK, "clear_end_stop");
    check(fake.writes == 1 && fake.write_address[0] == 0x04u && fake.write_value[0] == 0x10u,
          "clear_end_stop writes 1 to STATUS bit 4 alone");

    /* Drift as a signed value */
    fake.words[2] = 0x3ffu;
    check(achtileclock_read_drift(&device, &drift) == ACHTILECLOCK_OK && drift == -1, "drift 0x3ff is -1");
    fake.words[2] = 0x200u;
    check(achtileclock_read_drift(&device, &drift) == ACHTILECLOCK_OK && drift == -512, "drift 0x200 is -512");
    fake.words[2] = 0x1ffu;
    check(achtileclock_read_drift(&device, &drift) == ACHTILECLOCK_OK && drift == 511, "drift 0x1ff is 511");
    fake.words[2] = 0xfffffc05u;
    check(achtileclock_read_drift(&device, &drift) == ACHTILECLOCK_OK && drift == 5, "drift ignores bits 31:10");

    /* Table entries */
    fake.words[4]  = (0x3feu << 22) | (900u << 12) | 0x100u | 21u;
    fake.words[16] = (3u << 22) | (37u << 12) | 9u;
    check(achtileclock_read_bands(&device, bands) == ACHTILECLOCK_OK, "read_bands");
    check(bands[0].code == 21 && bands[0].valid && bands[0].trim == 900 && bands[0].drift == -2,
          "BAND_TABLE[0] code 21, valid, trim 900, drift -2");
    check(bands[12].code == 9 && !bands[12].valid && bands[12].trim == 37 && bands[12].drift == 3,
          "BAND_TABLE[12] code 9, not valid, trim 37, drift 3");

    /* Refused calls */
    check(achtileclock_read_drift(&device, NULL) == ACHTILECLOCK_ERROR_NULL, "read_drift(NULL)");
    check(achtileclock_read_trim(NULL, &trim) == ACHTILECLOCK_ERROR_NULL, "read_trim on no device");
    check(fake.bad == 0, "no access outside the register window");

    if (failures != 0) {
        printf("%d driver checks failed\n", failures);
        return 1;
    }
    printf("driver checks passed\n");
    return 0;
}
