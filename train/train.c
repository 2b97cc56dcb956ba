/* hilock training */
#include <math.h>
#include <stdio.h>

#include "hilock_regs.h"
#include "train.h"

#define ATTEMPTS 3
#define POLL_WORDS 256
#define DWELL 128
#define DISCARD 8

static const char *result_name(int result)
{
    switch (result) {
    case HILOCK_RESULT_IDLE: return "idle";
    case HILOCK_RESULT_BUSY: return "busy";
    case HILOCK_RESULT_LOCKED: return "locked";
    case HILOCK_RESULT_NO_REF_EDGES: return "no_ref_edges";
    case HILOCK_RESULT_NO_REF_LOCK: return "no_ref_lock";
    case HILOCK_RESULT_NO_ERROR_FREE: return "no_error_free_code";
    case HILOCK_RESULT_LOST_LOCK: return "lost_lock";
    case HILOCK_RESULT_LOST_SIGNAL: return "lost_signal";
    case TRAIN_HUNG: return "hung";
    case TRAIN_NOT_CENTRED: return "not_centred";
    default: return "unknown";
    }
}

static int field(int value, int lsb, int width)
{
    return (value >> lsb) & ((1 << width) - 1);
}

/* Words that one attempt can take at most, from the sequencer's own time-outs */
static long attempt_words(void)
{
    long words = 128; /* start, walk back to the reset code, and the last poll */

    words += bus_read(HILOCK_REG_PRESET_WORDS);
    words += (long)HILOCK_BANDS * (bus_read(HILOCK_REG_TIMEOUT_BAND) + HILOCK_BAND_STEP_WORDS + 2);
    words += 2L * (bus_read(HILOCK_REG_TIMEOUT_LOCK) + bus_read(HILOCK_REG_PRESET_WORDS) + 2);
    words += bus_read(HILOCK_REG_SETTLE) + 32;
    words += (long)(HILOCK_CODES / HILOCK_COARSE_STEP + 2 * (HILOCK_COARSE_STEP - 1))
             * (bus_read(HILOCK_REG_DWELL) + HILOCK_COARSE_STEP + 2);
    words += 3L * HILOCK_CODES;
    return words;
}

/* RATE keeps its reset value of 1.25 GBd, because the reset band and lock targets are counts at 625 MHz */
static void configure(void)
{
    bus_write(HILOCK_REG_DWELL, DWELL);
    bus_write(HILOCK_REG_DISCARD, DISCARD);
    bus_write(HILOCK_REG_SETTLE, HILOCK_RESET_SETTLE);
    bus_write(HILOCK_REG_PRESET_WORDS, HILOCK_RESET_PRESET_WORDS);
    bus_write(HILOCK_REG_TIMEOUT_EDGES, HILOCK_RESET_TIMEOUT_EDGES);
    bus_write(HILOCK_REG_TIMEOUT_BAND, HILOCK_RESET_TIMEOUT_BAND);
    bus_write(HILOCK_REG_TIMEOUT_LOCK, HILOCK_RESET_TIMEOUT_LOCK);
    bus_write(HILOCK_REG_CONTROL, 1 << HILOCK_CONTROL_CLEAR_ERROR);
}

static void report(void)
{
    char text[160];
    int window = bus_read(HILOCK_REG_WINDOW);
    int status = bus_read(HILOCK_REG_STATUS);

    snprintf(text, sizeof text, "band %d, code %d, window %d to %d%s, clean map %04x%04x%04x%04x",
             bus_read(HILOCK_REG_BAND), bus_read(HILOCK_REG_CODE), field(window, 0, 6),
             field(window, 8, 6), field(status, HILOCK_STATUS_EDGE, 1) ? " (touches an end)" : "",
             bus_read(HILOCK_REG_CLEAN_3), bus_read(HILOCK_REG_CLEAN_2), bus_read(HILOCK_REG_CLEAN_HIGH),
             bus_read(HILOCK_REG_CLEAN_LOW));
    train_log(text);
}

/* Code whose delay lies nearest the middle of the window's delays, or -1 without a valid table */
static int centre_in_delay(int first, int last)
{
    double middle;
    int best = first;

    for (int code = first; code <= last; code++) {
        if (train_code_delay(code) < 0 || (code > first && train_code_delay(code) < train_code_delay(code - 1)))
            return -1;
    }
    middle = 0.5 * (train_code_delay(first) + train_code_delay(last));
    for (int code = first + 1; code <= last; code++) {
        if (fabs(train_code_delay(code) - middle) < fabs(train_code_delay(best) - middle))
            best = code;
    }
    return best;
}

/* Move the code to the middle of the window in delay, one wire a word
 * The sequencer centres in codes, which sits off the middle wherever the steps of the line are unequal. */
static int centre(void)
{
    char text[160];
    int window = bus_read(HILOCK_REG_WINDOW);
    int first = field(window, 0, 6);
    int last = field(window, 8, 6);
    int code = centre_in_delay(first, last);

    if (code < 0) {
        train_log("no delay table for the window, so the code stays at its centre in codes");
        return 0;
    }
    snprintf(text, sizeof text, "centre in delay: code %d at %.1f ps, window %.1f to %.1f ps", code,
             train_code_delay(code) * 1e12, train_code_delay(first) * 1e12, train_code_delay(last) * 1e12);
    train_log(text);
    bus_write(HILOCK_REG_CENTRE, code);
    wait_words(HILOCK_CODES + 4);
    if (bus_read(HILOCK_REG_CODE) != code) {
        snprintf(text, sizeof text, "the code did not reach %d", code);
        train_log(text);
        return -1;
    }
    return 0;
}

int hilock_train(void)
{
    char text[160];
    int result = HILOCK_RESULT_IDLE;

    /* Give the word clock domain time to leave reset */
    wait_words(16);

    for (int attempt = 1; attempt <= ATTEMPTS; attempt++) {
        long limit;
        long waited = 0;

        /* Set the dwell and the time-outs again, since a reset clears them */
        snprintf(text, sizeof text, "training attempt %d", attempt);
        train_log(text);
        configure();
        limit = attempt_words();

        /* Start the sequencer and poll its status */
        bus_write(HILOCK_REG_CONTROL, 1 << HILOCK_CONTROL_START);
        do {
            wait_words(POLL_WORDS);
            waited += POLL_WORDS;
            result = field(bus_read(HILOCK_REG_STATUS), HILOCK_STATUS_RESULT_LSB, 3);
        } while (result == HILOCK_RESULT_BUSY && waited <= limit);
        if (result == HILOCK_RESULT_BUSY)
            result = TRAIN_HUNG;

        snprintf(text, sizeof text, "attempt %d ended %s after %ld words", attempt,
                 result_name(result), waited);
        train_log(text);
        if (result == HILOCK_RESULT_LOCKED) {
            if (centre() != 0)
                return TRAIN_NOT_CENTRED;
            report();
            return result;
        }

        /* Stop where the sequencer cannot end by itself; a reset on the way reads as idle */
        if (result == TRAIN_HUNG)
            return result;
        if (result == HILOCK_RESULT_NO_ERROR_FREE)
            report();
    }

    snprintf(text, sizeof text, "training failed: %s", result_name(result));
    train_log(text);
    return result;
}
