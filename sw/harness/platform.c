/* ---------------------------------------------------------------------------
 * platform.c  firmware coroutine behind the DPI bus
 * ------------------------------------------------------------------------- */
#define _XOPEN_SOURCE 700

#include "platform.h"

#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>

enum request_kind {
    REQUEST_DONE  = 0,
    REQUEST_WRITE = 1,
    REQUEST_READ  = 2,
    REQUEST_WAIT  = 3,
    REQUEST_RESET = 4,
    REQUEST_SKIP  = 5,
    REQUEST_RAMP  = 6,
    REQUEST_HOLD  = 7
};

#define STACK_BYTES (1u << 20)
#define WINDOW      0x100u

static uint32_t platform_read32(void *context, uint32_t address);
static void     platform_write32(void *context, uint32_t address, uint32_t value);
static void     platform_wait_cycles(void *context, uint32_t cycles);

struct platform platform = {
    .bus = {
        .read32      = platform_read32,
        .write32     = platform_write32,
        .wait_cycles = platform_wait_cycles,
        .context     = &platform,
        .base        = PLATFORM_BASE,
    },
};

/* ---------------------------------------------------------------------------
 * Hand-over
 * ------------------------------------------------------------------------- */
static ucontext_t simulator;
static ucontext_t firmware;
static char       suite[64];
static int        started;
static int        finished;
static int        failures;

static struct {
    int      kind;
    uint32_t address;
    uint32_t value;
} request;

static uint32_t response_data;

static void exchange(int kind, uint32_t address, uint32_t value)
{
    request.kind    = kind;
    request.address = address;
    request.value   = value;
    if (swapcontext(&firmware, &simulator) != 0) {
        fprintf(stderr, "bring-up harness: swapcontext failed\n");
        exit(2);
    }
}

static void firmware_main(void)
{
    failures = bringup_cases(suite);
    finished = 1;
    request.kind  = REQUEST_DONE;
    request.value = (uint32_t)failures;
}

void bringup_begin(const char *name)
{
    snprintf(suite, sizeof suite, "%s", name);
}

int bringup_step(long long time_fs, int data, int band, int state, int lock, int *address, int *value)
{
    platform.now.time_fs = time_fs;
    platform.now.band    = band;
    platform.now.state   = state;
    platform.now.lock    = lock;
    response_data        = (uint32_t)data;

    if (!started) {
        started = 1;
        if (getcontext(&firmware) != 0) {
            fprintf(stderr, "bring-up harness: getcontext failed\n");
            exit(2);
        }
        firmware.uc_stack.ss_sp   = malloc(STACK_BYTES);
        firmware.uc_stack.ss_size = STACK_BYTES;
        firmware.uc_link          = &simulator;
        if (firmware.uc_stack.ss_sp == NULL) {
            fprintf(stderr, "bring-up harness: no memory for the firmware stack\n");
            exit(2);
        }
        makecontext(&firmware, firmware_main, 0);
    }

    if (!finished && swapcontext(&simulator, &firmware) != 0) {
        fprintf(stderr, "bring-up harness: swapcontext failed\n");
        exit(2);
    }

    *address = (int)request.address;
    *value   = (int)request.value;
    return finished ? REQUEST_DONE : request.kind;
}

/* ---------------------------------------------------------------------------
 * Bus
 * ------------------------------------------------------------------------- */
static uint32_t offset_of(uint32_t address)
{
    uint32_t offset = address - PLATFORM_BASE;
    if (address < PLATFORM_BASE || offset >= WINDOW || (offset & 3u) != 0) {
        platform.bad_addresses++;
        return 0xfcu;
    }
    return offset;
}

static uint32_t platform_read32(void *context, uint32_t address)
{
    (void)context;
    platform.reads++;
    exchange(REQUEST_READ, offset_of(address), 0u);
    return response_data;
}

static void platform_write32(void *context, uint32_t address, uint32_t value)
{
    uint32_t offset = offset_of(address);

    (void)context;
    platform.writes++;
    exchange(REQUEST_WRITE, offset, value);
    if (offset == ACHTILECLOCK_CTRL) {
        if (platform.ctrl_writes < PLATFORM_CTRL_LOG)
            platform.ctrl_log[platform.ctrl_writes] = platform.now;
        platform.ctrl_writes++;
    }
}

static void platform_wait_cycles(void *context, uint32_t cycles)
{
    (void)context;
    exchange(REQUEST_WAIT, 0u, cycles);
}

/* ---------------------------------------------------------------------------
 * Harness controls
 * ------------------------------------------------------------------------- */
void platform_clear_counts(void)
{
    platform.writes        = 0;
    platform.reads         = 0;
    platform.bad_addresses = 0;
    platform.ctrl_writes   = 0;
    memset(platform.ctrl_log, 0, sizeof platform.ctrl_log);
}

void platform_reset_logic(void)
{
    exchange(REQUEST_RESET, 0u, 0u);
}

void platform_skip_fb(uint32_t edges)
{
    exchange(REQUEST_SKIP, 0u, edges);
}

void platform_ramp(double rate_k_per_us, double target_c)
{
    exchange(REQUEST_RAMP, (uint32_t)(int32_t)(rate_k_per_us * 1000.0 + 0.5),
             (uint32_t)(int32_t)(target_c * 1000.0 + (target_c < 0.0 ? -0.5 : 0.5)));
}

void platform_hold_lock(int on)
{
    exchange(REQUEST_HOLD, 0u, on ? 1u : 0u);
}

void platform_wait(uint32_t cycles)
{
    exchange(REQUEST_WAIT, 0u, cycles);
}

double platform_microseconds(int64_t from_fs, int64_t to_fs)
{
    return (double)(to_fs - from_fs) * 1e-9;
}
