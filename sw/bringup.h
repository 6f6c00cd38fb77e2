/* Bring-up of the plumb-edge synthesizer through its APB register block. */
#ifndef BRINGUP_H
#define BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register addresses */
#define BRINGUP_CONTROL     0x00u
#define BRINGUP_CHANNEL     0x04u
#define BRINGUP_KP_HIGH     0x08u
#define BRINGUP_KI_HIGH     0x0Cu
#define BRINGUP_KP_NORMAL   0x10u
#define BRINGUP_KI_NORMAL   0x14u
#define BRINGUP_GAIN_PRESET 0x18u
#define BRINGUP_PEDESTAL    0x1Cu
#define BRINGUP_STATUS      0x20u
#define BRINGUP_GAIN        0x24u

/* CONTROL fields */
#define BRINGUP_ENABLE      0x1u
#define BRINGUP_LMS_ENABLE  0x2u
#define BRINGUP_GAIN_HOLD   0x4u
#define BRINGUP_LMS_MU_SHIFT 3
#define BRINGUP_LMS_MU_MASK (0xFu << BRINGUP_LMS_MU_SHIFT)
#define BRINGUP_CONTROL_RESET 0x18u

/* sequencer states in STATUS */
enum bringup_state {
    BRINGUP_STATE_OFF = 0,
    BRINGUP_STATE_BIAS = 1,
    BRINGUP_STATE_DCO = 2,
    BRINGUP_STATE_RESTART = 3,
    BRINGUP_STATE_BAND = 4,
    BRINGUP_STATE_FREQ = 5,
    BRINGUP_STATE_PHASE = 6,
    BRINGUP_STATE_NORMAL = 7,
    BRINGUP_STATE_LOCKED = 8,
    BRINGUP_STATE_FAILED = 9
};

enum bringup_error {
    BRINGUP_OK = 0,
    BRINGUP_ERROR_BUS = 1,
    BRINGUP_ERROR_CHANNEL_RANGE = 2,
    BRINGUP_ERROR_CHANNEL_REFUSED = 3,
    BRINGUP_ERROR_GAIN_RANGE = 4,
    BRINGUP_ERROR_BUSY = 5,
    BRINGUP_ERROR_SEARCH_FAILED = 6,
    BRINGUP_ERROR_SEARCH_TIMEOUT = 7,
    BRINGUP_ERROR_LOCK_TIMEOUT = 8,
    BRINGUP_ERROR_ARGUMENT = 9
};

/* channel limits, 2N */
#define BRINGUP_CHANNEL_LOW  57.0
#define BRINGUP_CHANNEL_HIGH 60.0
#define BRINGUP_GAIN_LIMIT   (1u << 18)

/* STATUS reads allowed for a written value to reach the reference domain */
#define BRINGUP_BUSY_POLLS 256u

struct bringup_bus {
    void *context;
    uint32_t (*read32)(void *context, uint32_t address);
    void (*write32)(void *context, uint32_t address, uint32_t data);
    /* optional, called between two STATUS polls of a wait */
    void (*wait_us)(void *context, uint32_t microseconds);
};

struct bringup {
    struct bringup_bus bus;
    uint32_t control;
    uint32_t poll_interval_us;
    int hold_gain;
    uint32_t held_gain;
};

struct bringup_status {
    int lock;
    int cal_fail;
    int balance_ok;
    int corr_ok;
    int channel_error;
    int busy;
    unsigned state;
    unsigned band;
};

struct bringup_config {
    double two_n;
    int lms_enable;
    unsigned lms_mu;
    int hold_gain;
    uint32_t gain;
    uint32_t polls;
};

int bringup_init(struct bringup *device, const struct bringup_bus *bus);
int bringup_channel_word(double two_n, uint32_t *word);

int bringup_read_status(struct bringup *device, struct bringup_status *status);
int bringup_read_gain(struct bringup *device, uint32_t *gain);

int bringup_reset(struct bringup *device);
int bringup_set_lms(struct bringup *device, int enable, unsigned mu);
int bringup_hold_gain(struct bringup *device, uint32_t gain);
int bringup_release_gain(struct bringup *device);
int bringup_set_channel(struct bringup *device, double two_n);
int bringup_set_channel_word(struct bringup *device, uint32_t word);
int bringup_enable(struct bringup *device, uint32_t polls);

int bringup_wait_search(struct bringup *device, uint32_t polls, struct bringup_status *status);
int bringup_wait_lock(struct bringup *device, uint32_t polls, struct bringup_status *status);

int bringup_power_up(struct bringup *device, const struct bringup_config *config, struct bringup_status *status);

const char *bringup_error_string(int error);

#ifdef __cplusplus
}
#endif

#endif
