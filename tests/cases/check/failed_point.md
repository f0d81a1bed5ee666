# Leakage and pin capacitance at tt_025C_1v80

Test report of ugli-check with a failed point that has no value.

## Leakage

### inv_1

No mean leakage is given, because 1 of 2 vectors failed.

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A | Y free | 0.2049 | 0.0292 | reltol 1e-05, abstol 1e-18 | ok |
| A | Y free | failed |  | none | no rung of the ladder passes; last delivered current 6.77e-17 A is under 100 times abstol 1e-15 A |

## Leakage split

### Every other vector

#### inv_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A | Y free | 113.8 | 113.2 | 0.6461 | 0 | not modelled | 0.0000% |
| A | Y free | 1504 | 4.571 | 0.6797 | 1499 | not modelled | 0.0000% |

## Stack studies

#### extracted view

| stack | depth | cell and vector | subthreshold (fA) | gate (fA) | junction (fA) | GIDL (fA) | total (fA) |
|---|---|---|---|---|---|---|---|
| NMOS | 1 | inv_1 !A | 113.1 | not modelled | 0.6461 | 0 | 113.8 |
| PMOS | 1 | inv_1 A | 4.571 | not modelled | 0.6797 | 1499 | 1504 |

#### plain view

| stack | depth | cell and vector | subthreshold (fA) | gate (fA) | junction (fA) | GIDL (fA) | total (fA) |
|---|---|---|---|---|---|---|---|
| NMOS | 1 | inv_1 !A | 113.1 | not modelled | 10.02 | 0 | 123.2 |

## Pin capacitance

| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) | fall spread (fF) | status |
|---|---|---|---|---|---|---|---|
| inv_1 | A | 1 | 2.423 | 2.423 | 0 | 0 | ok |
