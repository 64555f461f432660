/* ============================================================================
 * bringup.c  mill-vernier bring-up through register callbacks
 * ============================================================================ */
#include <stdarg.h>
#include <stdio.h>

#include "bringup.h"

static char message[160];

static void say(const char *format, ...)
{
    va_list args;

    va_start(args, format);
    vsnprintf(message, sizeof message, format, args);
    va_end(args);
}

const char *mv_message(void)
{
    return message;
}

static int nsel_of(unsigned n)
{
    switch (n) {
    case 24: return 0;
    case 28: return 1;
    case 32: return 2;
    default: return -1;
    }
}

static const char *error_name(unsigned code)
{
    switch (code) {
    case 1:  return "ring calibration";
    case 2:  return "band search";
    case 3:  return "gain normalisation";
    case 4:  return "no lock after four lock timers";
    default: return "unknown";
    }
}

/* ---- cold start ------------------------------------------------------------ */
int mv_bringup(mv_read_fn read, mv_write_fn write, unsigned n, unsigned polls)
{
    uint16_t id, status = 0;
    int      nsel = nsel_of(n);
    unsigned k;

    id = read(MV_REG_ID);
    if (id != MV_ID) {
        say("ID reads 0x%04x, not 0x%04x", id, MV_ID);
        return MV_BAD_ID;
    }
    if (nsel < 0) {
        say("N %u is not 24, 28 or 32", n);
        return MV_BAD_N;
    }

    write(MV_REG_STATUS, MV_STATUS_STICKY);
    write(MV_REG_CTRL, (uint16_t)(MV_CTRL_START | MV_CTRL_NARROW_EN | MV_CTRL_RELOCK | MV_CTRL_TRACK |
                                  ((unsigned)nsel << MV_CTRL_NSEL_SHIFT)));

    for (k = 0; k < polls; k++) {
        status = read(MV_REG_STATUS);
        if (status & MV_STATUS_N_REFUSED) {
            say("N %u refused", n);
            return MV_N_REFUSED;
        }
        if (status & MV_STATUS_ERROR) {
            unsigned code = (status & MV_STATUS_ERR_MASK) >> MV_STATUS_ERR_SHIFT;
            say("error %u (%s), STATUS 0x%04x", code, error_name(code), status);
            return MV_CAL_ERROR;
        }
        if (status & MV_STATUS_LOCKED)
            break;
    }
    if (!(status & MV_STATUS_LOCKED)) {
        say("no lock after %u polls, state %u, STATUS 0x%04x", polls, status & MV_STATUS_STATE_MASK, status);
        return MV_NO_LOCK;
    }

    {
        uint16_t band = read(MV_REG_BAND);
        uint16_t step = read(MV_REG_TDC_STEP);
        uint16_t ta   = read(MV_REG_TA_CAL);

        say("locked at N %u after %u polls, band %u, R %u.%02u ps, tc %u", n, k + 1, band & 0x3Fu,
            step >> 8, ((step & 0xFFu) * 100u) >> 8, ta & 0x3Fu);
    }
    return MV_OK;
}

/* ---- raw N select ---------------------------------------------------------- */
int mv_write_nsel(mv_read_fn read, mv_write_fn write, unsigned code)
{
    uint16_t ctrl, status;

    write(MV_REG_STATUS, MV_STATUS_N_REFUSED);
    ctrl = read(MV_REG_CTRL) & (uint16_t)~(MV_CTRL_START | MV_CTRL_NSEL_MASK);
    write(MV_REG_CTRL, (uint16_t)(ctrl | ((code & 3u) << MV_CTRL_NSEL_SHIFT)));
    status = read(MV_REG_STATUS);
    if (status & MV_STATUS_N_REFUSED) {
        say("NSEL %u refused, CTRL 0x%04x", code & 3u, read(MV_REG_CTRL));
        return MV_N_REFUSED;
    }
    say("NSEL %u taken", code & 3u);
    return MV_OK;
}
