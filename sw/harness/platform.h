/* ---------------------------------------------------------------------------
 * platform.h  simulated bus for the bring-up harness
 * ------------------------------------------------------------------------- */
#ifndef PLATFORM_H
#define PLATFORM_H

#include <stdint.h>

#include "../achtileclock.h"

#define PLATFORM_BASE        0x40001000u
#define PLATFORM_CTRL_LOG    8

/* Model outputs sampled a quarter period after an access ends */
struct platform_probe {
    int64_t time_fs;
    int     band;
    int     state;
    int     lock;
};

struct platform {
    struct achtileclock_bus bus;
    unsigned                writes;
    unsigned                reads;
    unsigned                bad_addresses;
    struct platform_probe   now;
    struct platform_probe   ctrl_log[PLATFORM_CTRL_LOG];
    unsigned                ctrl_writes;
};

extern struct platform platform;

void    platform_clear_counts(void);
void    platform_reset_logic(void);
void    platform_skip_fb(uint32_t edges);
void    platform_wait(uint32_t cycles);
void    platform_ramp(double rate_k_per_us, double target_c);
void    platform_hold_lock(int on);
double  platform_microseconds(int64_t from_fs, int64_t to_fs);

/* DPI imports of bringup_top */
void    bringup_begin(const char *name);
int     bringup_step(long long time_fs, int data, int band, int state, int lock,
                     int *address, int *value);

/* Harness cases, run inside the firmware coroutine */
int     bringup_cases(const char *suite);

#endif
