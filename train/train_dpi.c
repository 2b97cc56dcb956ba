/* Training coroutine behind hilock_bus */
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "train.h"

/* Requests from the training to hilock_bus */
enum { REQUEST_DONE, REQUEST_WRITE, REQUEST_READ, REQUEST_WAIT };

#define STACK_BYTES (1 << 20)

static ucontext_t bus_context;
static ucontext_t train_context;
static char *train_stack;
static int request;
static int request_addr;
static int request_data;
static int read_data;

/* Run the training to its end on its own stack */
static void train_entry(void)
{
    request_data = hilock_train();
    request = REQUEST_DONE;
    swapcontext(&train_context, &bus_context);
}

static void hand_over(void)
{
    swapcontext(&train_context, &bus_context);
}

void bus_write(int addr, int data)
{
    request = REQUEST_WRITE;
    request_addr = addr;
    request_data = data;
    hand_over();
}

int bus_read(int addr)
{
    request = REQUEST_READ;
    request_addr = addr;
    hand_over();
    return read_data;
}

void wait_words(int count)
{
    request = REQUEST_WAIT;
    request_data = count;
    hand_over();
}

/* Drop a training that was cut off, so that the next resume starts afresh */
void train_restart(void)
{
    free(train_stack);
    train_stack = NULL;
}

/* Resume the training until its next bus request
 * The SystemVerilog side carries out each request on the clock, because Verilator
 * cannot suspend a DPI-exported task that waits for an edge. */
int train_resume(int rdata, int *addr, int *data)
{
    if (train_stack == NULL) {
        train_stack = (char *)malloc(STACK_BYTES);
        if (train_stack == NULL || getcontext(&train_context) != 0) {
            fprintf(stderr, "train: cannot start the training context\n");
            exit(1);
        }
        train_context.uc_stack.ss_sp = train_stack;
        train_context.uc_stack.ss_size = STACK_BYTES;
        train_context.uc_link = NULL;
        makecontext(&train_context, train_entry, 0);
    }

    read_data = rdata;
    swapcontext(&bus_context, &train_context);
    *addr = request_addr;
    *data = request_data;

    /* Free the stack once the training has returned */
    if (request == REQUEST_DONE) {
        free(train_stack);
        train_stack = NULL;
    }
    return request;
}
