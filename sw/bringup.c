/* Bring-up of the plumb-edge synthesizer. Every register access goes through the caller's bus callbacks,
 * and every wait is a bounded count of STATUS polls. */
#include "bringup.h"

#include <stddef.h>

#define STATUS_LOCK          0x1u
#define STATUS_CAL_FAIL      0x2u
#define STATUS_BALANCE_OK    0x4u
#define STATUS_CORR_OK       0x8u
#define STATUS_CHANNEL_ERROR 0x10u
#define STATUS_BUSY          0x20u
#define STATUS_STATE_SHIFT   8
#define STATUS_BAND_SHIFT    16

#define CHANNEL_FRACTION_BITS 20
#define CHANNEL_MASK ((1u << 26) - 1u)

enum poll_outcome { POLL_DONE, POLL_FAILED, POLL_EXHAUSTED, POLL_BUS };

typedef int (*status_test)(const struct bringup_status *status);

static int bus_ready(const struct bringup *device)
{
    return device != NULL && device->bus.read32 != NULL && device->bus.write32 != NULL;
}

static uint32_t read_register(struct bringup *device, uint32_t address)
{
    return device->bus.read32(device->bus.context, address);
}

static void write_register(struct bringup *device, uint32_t address, uint32_t data)
{
    device->bus.write32(device->bus.context, address, data);
}

static void wait_between_polls(struct bringup *device)
{
    if (device->bus.wait_us != NULL)
        device->bus.wait_us(device->bus.context, device->poll_interval_us);
}

static void decode_status(uint32_t value, struct bringup_status *status)
{
    status->lock = (value & STATUS_LOCK) != 0;
    status->cal_fail = (value & STATUS_CAL_FAIL) != 0;
    status->balance_ok = (value & STATUS_BALANCE_OK) != 0;
    status->corr_ok = (value & STATUS_CORR_OK) != 0;
    status->channel_error = (value & STATUS_CHANNEL_ERROR) != 0;
    status->busy = (value & STATUS_BUSY) != 0;
    status->state = (value >> STATUS_STATE_SHIFT) & 0xFu;
    status->band = (value >> STATUS_BAND_SHIFT) & 0x3Fu;
}

static void read_status(struct bringup *device, struct bringup_status *status)
{
    decode_status(read_register(device, BRINGUP_STATUS), status);
}

/* conditions that end a poll */
static int settled(const struct bringup_status *status)
{
    return !status->busy;
}

static int turned_off(const struct bringup_status *status)
{
    return !status->busy && !status->cal_fail && status->state == BRINGUP_STATE_OFF;
}

/* A channel write restarts a running acquisition, but STATUS is a snapshot a few reference cycles old, so
 * the old LOCKED state can still be read once the write has arrived. */
static int acquisition_restarted(const struct bringup_status *status)
{
    return status->state <= BRINGUP_STATE_BAND;
}

static int gain_loaded(const struct bringup_status *status)
{
    return status->state >= BRINGUP_STATE_BAND;
}

static int search_done(const struct bringup_status *status)
{
    return status->state >= BRINGUP_STATE_PHASE;
}

static int locked(const struct bringup_status *status)
{
    return status->lock;
}

/* Read STATUS until done() holds, at most *budget times, with the caller's wait between two reads. A
 * sequencer in FAILED or a set cal_fail ends the poll when fail_ends is set. */
static int poll(struct bringup *device, uint32_t *budget, status_test done, int fail_ends, int waits,
                struct bringup_status *status)
{
    while (*budget > 0) {
        read_status(device, status);
        --*budget;
        if (fail_ends && (status->state == BRINGUP_STATE_FAILED || status->cal_fail))
            return POLL_FAILED;
        if (done(status))
            return POLL_DONE;
        if (waits && *budget > 0)
            wait_between_polls(device);
    }
    return POLL_EXHAUSTED;
}

static int quick_poll(struct bringup *device, status_test done, struct bringup_status *status)
{
    uint32_t budget = BRINGUP_BUSY_POLLS;
    return poll(device, &budget, done, 0, 0, status) == POLL_DONE ? BRINGUP_OK : BRINGUP_ERROR_BUSY;
}

int bringup_init(struct bringup *device, const struct bringup_bus *bus)
{
    if (device == NULL || bus == NULL)
        return BRINGUP_ERROR_ARGUMENT;
    device->bus = *bus;
    device->control = BRINGUP_CONTROL_RESET;
    device->poll_interval_us = 1;
    device->hold_gain = 0;
    device->held_gain = 0;
    return bus_ready(device) ? BRINGUP_OK : BRINGUP_ERROR_BUS;
}

int bringup_channel_word(double two_n, uint32_t *word)
{
    uint32_t whole;
    uint32_t fraction;

    if (word == NULL)
        return BRINGUP_ERROR_ARGUMENT;
    /* written so that a NaN fails too */
    if (!(two_n >= BRINGUP_CHANNEL_LOW && two_n <= BRINGUP_CHANNEL_HIGH))
        return BRINGUP_ERROR_CHANNEL_RANGE;
    whole = (uint32_t)two_n;
    fraction = (uint32_t)((two_n - (double)whole) * (double)(1u << CHANNEL_FRACTION_BITS) + 0.5);
    if (fraction == (1u << CHANNEL_FRACTION_BITS)) {
        whole += 1;
        fraction = 0;
    }
    *word = (whole << CHANNEL_FRACTION_BITS) | fraction;
    return BRINGUP_OK;
}

int bringup_read_status(struct bringup *device, struct bringup_status *status)
{
    if (status == NULL)
        return BRINGUP_ERROR_ARGUMENT;
    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    read_status(device, status);
    return BRINGUP_OK;
}

int bringup_read_gain(struct bringup *device, uint32_t *gain)
{
    if (gain == NULL)
        return BRINGUP_ERROR_ARGUMENT;
    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    *gain = read_register(device, BRINGUP_GAIN) & (BRINGUP_GAIN_LIMIT - 1u);
    return BRINGUP_OK;
}

int bringup_reset(struct bringup *device)
{
    struct bringup_status status;

    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    device->control &= ~(BRINGUP_ENABLE | BRINGUP_GAIN_HOLD);
    write_register(device, BRINGUP_CONTROL, device->control);
    return quick_poll(device, turned_off, &status);
}

int bringup_set_lms(struct bringup *device, int enable, unsigned mu)
{
    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    if (mu > 15u)
        return BRINGUP_ERROR_ARGUMENT;
    device->control &= ~(BRINGUP_LMS_ENABLE | BRINGUP_LMS_MU_MASK);
    device->control |= (enable ? BRINGUP_LMS_ENABLE : 0u) | (mu << BRINGUP_LMS_MU_SHIFT);
    write_register(device, BRINGUP_CONTROL, device->control);
    return BRINGUP_OK;
}

int bringup_hold_gain(struct bringup *device, uint32_t gain)
{
    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    if (gain >= BRINGUP_GAIN_LIMIT)
        return BRINGUP_ERROR_GAIN_RANGE;
    device->hold_gain = 1;
    device->held_gain = gain;
    write_register(device, BRINGUP_GAIN_PRESET, gain);
    if (device->control & BRINGUP_ENABLE) {
        device->control |= BRINGUP_GAIN_HOLD;
        write_register(device, BRINGUP_CONTROL, device->control);
    }
    return BRINGUP_OK;
}

int bringup_release_gain(struct bringup *device)
{
    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    device->hold_gain = 0;
    if (device->control & BRINGUP_GAIN_HOLD) {
        device->control &= ~BRINGUP_GAIN_HOLD;
        write_register(device, BRINGUP_CONTROL, device->control);
    }
    return BRINGUP_OK;
}

int bringup_set_channel_word(struct bringup *device, uint32_t word)
{
    struct bringup_status status;
    int error;

    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    if ((word & ~CHANNEL_MASK) != 0 || word < (57u << CHANNEL_FRACTION_BITS)
        || word > (60u << CHANNEL_FRACTION_BITS))
        return BRINGUP_ERROR_CHANNEL_RANGE;

    write_register(device, BRINGUP_CHANNEL, word);
    read_status(device, &status);
    if (status.channel_error)
        return BRINGUP_ERROR_CHANNEL_REFUSED;
    error = quick_poll(device, settled, &status);
    if (error != BRINGUP_OK || !(device->control & BRINGUP_ENABLE))
        return error;
    return quick_poll(device, acquisition_restarted, &status);
}

int bringup_set_channel(struct bringup *device, double two_n)
{
    uint32_t word;
    int error = bringup_channel_word(two_n, &word);

    if (error != BRINGUP_OK)
        return error;
    return bringup_set_channel_word(device, word);
}

static int enable_with_budget(struct bringup *device, uint32_t *budget, struct bringup_status *status)
{
    int outcome;

    /* The sequencer loads GAIN_PRESET at start-up only while gain_hold is clear, so a held gain is written
     * to GAIN_PRESET and gain_hold is set once the load is past. */
    device->control = (device->control | BRINGUP_ENABLE) & ~BRINGUP_GAIN_HOLD;
    write_register(device, BRINGUP_CONTROL, device->control);
    if (!device->hold_gain)
        return BRINGUP_OK;
    outcome = poll(device, budget, gain_loaded, 1, 1, status);
    if (outcome == POLL_FAILED)
        return BRINGUP_ERROR_SEARCH_FAILED;
    if (outcome != POLL_DONE)
        return BRINGUP_ERROR_SEARCH_TIMEOUT;
    device->control |= BRINGUP_GAIN_HOLD;
    write_register(device, BRINGUP_CONTROL, device->control);
    return BRINGUP_OK;
}

int bringup_enable(struct bringup *device, uint32_t polls)
{
    struct bringup_status status;
    uint32_t budget = polls;

    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    return enable_with_budget(device, &budget, &status);
}

static int wait_for(struct bringup *device, uint32_t polls, status_test done, int timeout,
                    struct bringup_status *status)
{
    struct bringup_status own;
    uint32_t budget = polls;
    int outcome;

    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;
    outcome = poll(device, &budget, done, 1, 1, status != NULL ? status : &own);
    if (outcome == POLL_DONE)
        return BRINGUP_OK;
    return outcome == POLL_FAILED ? BRINGUP_ERROR_SEARCH_FAILED : timeout;
}

int bringup_wait_search(struct bringup *device, uint32_t polls, struct bringup_status *status)
{
    return wait_for(device, polls, search_done, BRINGUP_ERROR_SEARCH_TIMEOUT, status);
}

int bringup_wait_lock(struct bringup *device, uint32_t polls, struct bringup_status *status)
{
    return wait_for(device, polls, locked, BRINGUP_ERROR_LOCK_TIMEOUT, status);
}

int bringup_power_up(struct bringup *device, const struct bringup_config *config, struct bringup_status *status)
{
    struct bringup_status own;
    struct bringup_status *last = status != NULL ? status : &own;
    uint32_t word;
    uint32_t budget;
    int outcome;
    int error;

    if (config == NULL || config->lms_mu > 15u)
        return BRINGUP_ERROR_ARGUMENT;
    if (!bus_ready(device))
        return BRINGUP_ERROR_BUS;

    /* every check before the first write */
    error = bringup_channel_word(config->two_n, &word);
    if (error != BRINGUP_OK)
        return error;
    if (config->hold_gain && config->gain >= BRINGUP_GAIN_LIMIT)
        return BRINGUP_ERROR_GAIN_RANGE;

    /* loop off, settings, channel */
    device->control &= ~(BRINGUP_LMS_ENABLE | BRINGUP_LMS_MU_MASK);
    device->control |= (config->lms_enable ? BRINGUP_LMS_ENABLE : 0u) | (config->lms_mu << BRINGUP_LMS_MU_SHIFT);
    device->hold_gain = config->hold_gain != 0;
    device->held_gain = config->gain;
    error = bringup_reset(device);
    if (error != BRINGUP_OK)
        return error;
    if (device->hold_gain)
        write_register(device, BRINGUP_GAIN_PRESET, device->held_gain);
    error = bringup_set_channel_word(device, word);
    if (error != BRINGUP_OK)
        return error;

    /* start, band search, lock, all from one count of polls */
    budget = config->polls;
    error = enable_with_budget(device, &budget, last);
    if (error == BRINGUP_ERROR_SEARCH_TIMEOUT)
        return BRINGUP_ERROR_LOCK_TIMEOUT;
    if (error != BRINGUP_OK)
        return error;
    outcome = poll(device, &budget, search_done, 1, 1, last);
    if (outcome == POLL_DONE)
        outcome = poll(device, &budget, locked, 1, 1, last);
    if (outcome == POLL_FAILED)
        return BRINGUP_ERROR_SEARCH_FAILED;
    return outcome == POLL_DONE ? BRINGUP_OK : BRINGUP_ERROR_LOCK_TIMEOUT;
}

const char *bringup_error_string(int error)
{
    switch (error) {
    case BRINGUP_OK:
        return "no error";
    case BRINGUP_ERROR_BUS:
        return "no read32 or write32 callback";
    case BRINGUP_ERROR_CHANNEL_RANGE:
        return "channel outside 57.0 to 60.0, nothing written";
    case BRINGUP_ERROR_CHANNEL_REFUSED:
        return "channel refused by the register block (channel_error set)";
    case BRINGUP_ERROR_GAIN_RANGE:
        return "gain does not fit the 18 bits of GAIN_PRESET";
    case BRINGUP_ERROR_BUSY:
        return "a write did not reach the loop within the poll count";
    case BRINGUP_ERROR_SEARCH_FAILED:
        return "band search or acquisition failed (cal_fail set or sequencer in FAILED)";
    case BRINGUP_ERROR_SEARCH_TIMEOUT:
        return "band search did not end within the poll count";
    case BRINGUP_ERROR_LOCK_TIMEOUT:
        return "no lock within the poll count";
    case BRINGUP_ERROR_ARGUMENT:
        return "missing or out-of-range argument";
    default:
        return "unknown error code";
    }
}
