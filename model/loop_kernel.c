/* Cycle loop of the continuous-time loop model, compiled for speed.
 *
 * It does, cycle for cycle and operation for operation, what Loop.cycles_reference in
 * model/loop.py does, so the two give the same doubles: each state row is summed left to
 * right, and the Makefile builds this file with -ffp-contract=off so that no multiply-add
 * is fused. tests/test_loop_kernel.py holds the two to identical codes and states.
 */
#include <stddef.h>

#define STATES 6
#define THRESHOLDS 15
#define RESET_INT1 1
#define RESET_INT2 2

int loop_cycles(long count,
                const double *matrix,      /* 6 x 6, row major: one cycle's state transition */
                const double *offset_gain, /* 6: response to op-amp 1's input error */
                const double *thresholds,  /* 15, ascending */
                const double *table_old,   /* 512 x 6: DAC charge of the previous code */
                const double *table_new,   /* 512 x 6: DAC charge of this cycle's code */
                const double *terms,       /* count x 6: input terms of each cycle */
                const int *bases,          /* count: table row of (sel, tst) */
                const int *flags,          /* count: integrator resets after the cycle */
                int correct,               /* 1: op-amp 1 gain against swing */
                double grid_start, double grid_rate,
                const double *offsets, long last,
                double *state,             /* 6, in and out */
                long *previous,            /* table row of the code before, in and out */
                signed char *codes,        /* count, out */
                double *trace)             /* 2 x count (y1, y2 at each sample) or NULL */
{
    double x[STATES], next[STATES];
    long prev = *previous;
    for (int i = 0; i < STATES; i++)
        x[i] = state[i];
    for (long n = 0; n < count; n++) {
        int code = 0;
        while (code < THRESHOLDS && !(x[5] < thresholds[code]))  /* Python's bisect_right */
            code++;
        if (trace) {
            trace[2 * n] = x[2];
            trace[2 * n + 1] = x[5];
        }
        long index = (long)bases[n] + code;
        const double *old = table_old + STATES * prev;
        const double *fresh = table_new + STATES * index;
        double u[STATES];
        for (int i = 0; i < STATES; i++)
            u[i] = terms[STATES * n + i];
        if (correct) {
            double place = (x[2] - grid_start) * grid_rate + 0.5;
            long cell;
            if (!(place > -1e18 && place < 1e18))
                return 1;                   /* not finite: the loop diverged */
            if (place < 0)
                cell = 0;
            else if (place >= (double)(last + 1))
                cell = last;
            else
                cell = (long)place;         /* truncation, as Python's int() */
            double error = offsets[cell];
            for (int i = 0; i < STATES; i++)
                u[i] += offset_gain[i] * error;
        }
        for (int i = 0; i < STATES; i++) {
            const double *p = matrix + STATES * i;
            double sum = p[0] * x[0];
            for (int j = 1; j < STATES; j++)
                sum += p[j] * x[j];
            next[i] = sum + u[i] + old[i] + fresh[i];
        }
        for (int i = 0; i < STATES; i++)
            x[i] = next[i];
        if (flags[n] & RESET_INT1)
            x[0] = x[1] = x[2] = 0.0;
        if (flags[n] & RESET_INT2)
            x[3] = x[4] = x[5] = 0.0;
        prev = index;
        codes[n] = (signed char)code;
    }
    for (int i = 0; i < STATES; i++)
        state[i] = x[i];
    *previous = prev;
    return 0;
}
