#include "wanstep_bringup.h"

#include <stddef.h>

struct bus {
    wanstep_read_fn read;
    wanstep_write_fn write;
    void *context;
};

static int bus_read(const struct bus *bus, unsigned address, unsigned *data)
{
    unsigned value = 0;

    if (bus->read(bus->context, address, &value) != 0 || value > 0xffu)
        return -1;
    *data = value;
    return 0;
}

static int bus_write(const struct bus *bus, unsigned address, unsigned data)
{
    return bus->write(bus->context, address, data & 0xffu) != 0 ? -1 : 0;
}

static unsigned state_of(unsigned status)
{
    return (status & WANSTEP_STATUS_STATE_MASK) >> WANSTEP_STATUS_STATE_SHIFT;
}

static int finish(struct wanstep_outcome *outcome, int result)
{
    outcome->result = result;
    return result;
}

int wanstep_bringup(wanstep_read_fn read, wanstep_write_fn write, void *context, int ratio, int bank,
                    unsigned poll_limit, struct wanstep_outcome *outcome)
{
    struct bus bus;
    unsigned control = WANSTEP_CTRL_ENABLE | WANSTEP_CTRL_INJ_EN;
    unsigned status = 0;
    unsigned value = 0;
    unsigned polls;
    int result;

    if (outcome == NULL)
        return WANSTEP_BAD_ARGUMENT;
    outcome->result = WANSTEP_BAD_ARGUMENT;
    outcome->status = 0;
    outcome->state = 0;
    outcome->bank = 0;
    outcome->polls = 0;

    if (read == NULL || write == NULL || poll_limit == 0)
        return WANSTEP_BAD_ARGUMENT;
    if (ratio != WANSTEP_KEEP && (ratio < WANSTEP_RATIO_MIN || ratio > WANSTEP_RATIO_MAX))
        return WANSTEP_BAD_ARGUMENT;
    if (bank != WANSTEP_KEEP && (bank < 0 || bank > WANSTEP_BANK_MAX))
        return WANSTEP_BAD_ARGUMENT;

    bus.read = read;
    bus.write = write;
    bus.context = context;

    /* PARK IN RESET */
    /* RATIO and BANK are taken only in RESET, and a lock flag left from an earlier run must drop first. */
    if (bus_write(&bus, WANSTEP_CTRL, WANSTEP_CTRL_INJ_EN) != 0)
        return finish(outcome, WANSTEP_BUS_ERROR);
    for (polls = 0; polls < WANSTEP_RESET_POLLS; polls++) {
        if (bus_read(&bus, WANSTEP_STATUS, &status) != 0 || (status & WANSTEP_STATUS_RESERVED) != 0)
            return finish(outcome, WANSTEP_BUS_ERROR);
        if (state_of(status) == WANSTEP_STATE_RESET && (status & WANSTEP_STATUS_LOCK) == 0)
            break;
    }
    outcome->status = status;
    outcome->state = state_of(status);
    if (polls == WANSTEP_RESET_POLLS)
        return finish(outcome, WANSTEP_TIMEOUT);

    /* RATIO AND BANK */
    if (ratio != WANSTEP_KEEP) {
        if (bus_write(&bus, WANSTEP_RATIO, (unsigned)ratio) != 0)
            return finish(outcome, WANSTEP_BUS_ERROR);
        if (bus_read(&bus, WANSTEP_RATIO, &value) != 0 || value != (unsigned)ratio)
            return finish(outcome, WANSTEP_BUS_ERROR);
    }
    if (bank != WANSTEP_KEEP) {
        if (bus_write(&bus, WANSTEP_BANK, (unsigned)bank) != 0)
            return finish(outcome, WANSTEP_BUS_ERROR);
        control |= WANSTEP_CTRL_OVERRIDE;
    }

    /* CLEAR LOSS AND ENABLE */
    if (bus_write(&bus, WANSTEP_STATUS, WANSTEP_STATUS_LOSS) != 0)
        return finish(outcome, WANSTEP_BUS_ERROR);
    if (bus_write(&bus, WANSTEP_CTRL, control) != 0)
        return finish(outcome, WANSTEP_BUS_ERROR);
    if (bus_read(&bus, WANSTEP_CTRL, &value) != 0 || value != control)
        return finish(outcome, WANSTEP_BUS_ERROR);

    /* POLL FOR LOCK */
    result = WANSTEP_TIMEOUT;
    for (polls = 0; polls < poll_limit && result == WANSTEP_TIMEOUT; ) {
        if (bus_read(&bus, WANSTEP_STATUS, &status) != 0 || (status & WANSTEP_STATUS_RESERVED) != 0)
            return finish(outcome, WANSTEP_BUS_ERROR);
        polls++;
        outcome->polls = polls;
        outcome->status = status;
        outcome->state = state_of(status);
        if (status & WANSTEP_STATUS_LOCK)
            result = WANSTEP_LOCKED;
        else if (status & WANSTEP_STATUS_CAL_FAIL)
            result = WANSTEP_CAL_FAIL;
    }

    /* CHOSEN BANK */
    if (bus_read(&bus, WANSTEP_BANK, &value) != 0 || value > WANSTEP_BANK_MAX)
        return finish(outcome, WANSTEP_BUS_ERROR);
    outcome->bank = value;
    return finish(outcome, result);
}

unsigned wanstep_poll_limit(void)
{
    return WANSTEP_POLL_LIMIT;
}

const char *wanstep_result_name(int result)
{
    switch (result) {
    case WANSTEP_LOCKED:
        return "locked";
    case WANSTEP_CAL_FAIL:
        return "cal_fail";
    case WANSTEP_TIMEOUT:
        return "timeout";
    case WANSTEP_BUS_ERROR:
        return "bus_error";
    case WANSTEP_BAD_ARGUMENT:
        return "bad_argument";
    default:
        return "unknown";
    }
}
