# Logic bench passed on a development parameter set

The logic bench took tests/cases/model_params_valid.txt, a hand-written set for the parameter reader's tests, wherever a corner's measured set was missing. With the ss set removed it still ran every case at three corners, printed failures = 0 and met both of its rows, so a lost measurement could not be told from a pass.

The fallback is gone. Before any case runs, the bench has the model read each corner's measured set (`+check_params`) and checks that the set names its own corner. A missing, refused or misnamed set stops the bench with exit code 1 and a message naming the corner and the reason, and no figure is printed. You can point the bench at another folder of sets with `--params DIR`. tests/test_logic_bench.py runs it on a missing, a garbled and a misnamed set.
