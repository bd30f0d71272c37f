#ifndef WANSTEP_BRINGUP_H
#define WANSTEP_BRINGUP_H

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTER ADDRESSES */
#define WANSTEP_CTRL    0x0u
#define WANSTEP_RATIO   0x1u
#define WANSTEP_BANK    0x2u
#define WANSTEP_STATUS  0x3u

/* CTRL FIELDS */
#define WANSTEP_CTRL_ENABLE    0x01u
#define WANSTEP_CTRL_INJ_EN    0x02u
#define WANSTEP_CTRL_OVERRIDE  0x04u

/* STATUS FIELDS */
#define WANSTEP_STATUS_LOCK         0x01u
#define WANSTEP_STATUS_LOSS         0x02u   /* sticky, write 1 to clear */
#define WANSTEP_STATUS_CAL_FAIL     0x04u
#define WANSTEP_STATUS_STATE_SHIFT  4
#define WANSTEP_STATUS_STATE_MASK   0x70u
#define WANSTEP_STATUS_RESERVED     0x88u   /* always read 0 */

/* SEQUENCER STATES */
#define WANSTEP_STATE_RESET     0u
#define WANSTEP_STATE_SEARCH    1u
#define WANSTEP_STATE_ACQUIRE   2u
#define WANSTEP_STATE_HANDOVER  3u
#define WANSTEP_STATE_TRACK     4u
#define WANSTEP_STATE_FAIL      5u

/* RESULTS */
#define WANSTEP_LOCKED        0
#define WANSTEP_CAL_FAIL      1
#define WANSTEP_TIMEOUT       2
#define WANSTEP_BUS_ERROR     3
#define WANSTEP_BAD_ARGUMENT  4

/* ARGUMENT LIMITS */
#define WANSTEP_KEEP        (-1)    /* leave RATIO as it is, or let the search choose the bank */
#define WANSTEP_RATIO_MIN   3
#define WANSTEP_RATIO_MAX   15
#define WANSTEP_BANK_MAX    31

/* Every poll takes at least one reference cycle on the bus, so 4000 polls last at least 40 us at 100 MHz,
   twice the 20 us lock time. */
#define WANSTEP_POLL_LIMIT   4000u
#define WANSTEP_RESET_POLLS  16u

/* Bus callbacks return 0 on success and anything else on a failed transfer. */
typedef int (*wanstep_read_fn)(void *context, unsigned address, unsigned *data);
typedef int (*wanstep_write_fn)(void *context, unsigned address, unsigned data);

struct wanstep_outcome {
    int result;
    unsigned status;   /* last STATUS read */
    unsigned state;    /* state field of that read */
    unsigned bank;     /* BANK read after the poll, the code in use */
    unsigned polls;    /* STATUS reads while waiting for lock or cal_fail */
};

int wanstep_bringup(wanstep_read_fn read, wanstep_write_fn write, void *context, int ratio, int bank,
                    unsigned poll_limit, struct wanstep_outcome *outcome);
unsigned wanstep_poll_limit(void);
const char *wanstep_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
