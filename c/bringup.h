/* ============================================================================
 * bringup.h  mill-vernier registers and bring-up calls
 * ============================================================================ */
#ifndef MILLV_BRINGUP_H
#define MILLV_BRINGUP_H

#include <stdint.h>

/* ---- register addresses --------------------------------------------------- */
#define MV_REG_ID         0x0u
#define MV_REG_CTRL       0x1u
#define MV_REG_STATUS     0x2u
#define MV_REG_BAND       0x3u
#define MV_REG_FINE       0x4u
#define MV_REG_TDC_STEP   0x5u
#define MV_REG_GAIN       0x6u
#define MV_REG_TA_CAL     0x7u
#define MV_REG_LOCK_CFG   0x8u
#define MV_REG_PHASE      0x9u
#define MV_REG_GAIN_BETA  0xAu
#define MV_REG_TF_R       0xBu
#define MV_REG_BAND_STEP  0xCu

#define MV_ID             0x4D01u

/* ---- CTRL ----------------------------------------------------------------- */
#define MV_CTRL_START      (1u << 0)
#define MV_CTRL_MANUAL     (1u << 1)
#define MV_CTRL_NSEL_SHIFT 2
#define MV_CTRL_NSEL_MASK  (3u << MV_CTRL_NSEL_SHIFT)
#define MV_CTRL_NARROW_EN  (1u << 4)
#define MV_CTRL_RELOCK     (1u << 5)
#define MV_CTRL_TRACK      (1u << 6)

/* ---- STATUS --------------------------------------------------------------- */
#define MV_STATUS_STATE_MASK  0x000Fu
#define MV_STATUS_LOCKED      (1u << 4)
#define MV_STATUS_LOSS        (1u << 5)
#define MV_STATUS_N_REFUSED   (1u << 6)
#define MV_STATUS_ERROR       (1u << 7)
#define MV_STATUS_ERR_SHIFT   8
#define MV_STATUS_ERR_MASK    (7u << MV_STATUS_ERR_SHIFT)
#define MV_STATUS_TA_CLAMP    (1u << 11)
#define MV_STATUS_NARROW      (1u << 12)
#define MV_STATUS_TIMEOUT     (1u << 13)
#define MV_STATUS_STICKY      (MV_STATUS_LOSS | MV_STATUS_N_REFUSED | MV_STATUS_TIMEOUT)

/* ---- sequencer states ----------------------------------------------------- */
enum mv_state {
    MV_IDLE        = 0,
    MV_BIAS        = 1,
    MV_RING_CAL    = 2,
    MV_BAND_SEARCH = 3,
    MV_GAIN_NORM   = 4,
    MV_ACQUIRE     = 5,
    MV_NARROW      = 6,
    MV_LOCKED      = 7,
    MV_LOST        = 8,
    MV_ERROR       = 9
};

/* ---- return codes --------------------------------------------------------- */
enum mv_result {
    MV_OK        = 0,
    MV_BAD_ID    = 1,
    MV_BAD_N     = 2,
    MV_N_REFUSED = 3,
    MV_CAL_ERROR = 4,
    MV_NO_LOCK   = 5
};

typedef uint16_t (*mv_read_fn)(uint8_t addr);
typedef void     (*mv_write_fn)(uint8_t addr, uint16_t data);

/* n is 24, 28 or 32; polls bounds the STATUS reads while waiting for lock */
int         mv_bringup(mv_read_fn read, mv_write_fn write, unsigned n, unsigned polls);

/* writes a raw NSEL code and reports whether the logic took it */
int         mv_write_nsel(mv_read_fn read, mv_write_fn write, unsigned code);

const char *mv_message(void);

#endif
