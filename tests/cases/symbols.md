# Faulty symbol inputs

Each file below is a copy of xschem/fenmix.sym with exactly one fault, and tests/test_symbols.py must refuse it when it is compared with the macro's ports.

| File | Fault |
| --- | --- |
| symbol_missing.sym | The TAIL pin (its box, stub and label) is removed. |
| symbol_swapped.sym | The IFN box comes before the IFP box, so @pinlist gives IFN first. The pins stay where they are drawn. |
| symbol_unnamed.sym | The EN box has no name. |
