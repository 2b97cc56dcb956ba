/* hilock training */
#ifndef HILOCK_TRAIN_H
#define HILOCK_TRAIN_H

#ifdef __cplusplus
extern "C" {
#endif

/* Training outcome beyond the sequencer's result codes */
#define TRAIN_HUNG (-1)
#define TRAIN_NOT_CENTRED (-2)

/* Bus access, served by hilock_bus through train_dpi.c */
void bus_write(int addr, int data);
int bus_read(int addr);
void wait_words(int count);
void train_log(const char *text);

/* Decision clock delay of a code in seconds, from the lane's characterisation; negative where none is held */
double train_code_delay(int code);

int hilock_train(void);

/* Entry points for hilock_bus */
int train_resume(int rdata, int *addr, int *data);
void train_restart(void);

#ifdef __cplusplus
}
#endif

#endif
