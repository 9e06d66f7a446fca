# Placement of rl_capstone

OUT = A·(B + C + D·E) + F·G(H + I)

2 race logic(s), 9 input switches, 2 termination switch(es).

## R1: (A & (B | C | (D & E)))

| tap | line | switch | rule |
|---:|---|---|---|
| 1 | F | !A | the first input, on the false line (negated: Rule 1) |
| 2 | T | B | M-AND2: !A on the false line, this one on the true line, one tap later |
| 2 | T | C | M-OR1: the same line as B, the same tap (SE(y) = SE(x): the wired-OR of two inputs in one switch cell) |
| 3 | F | !D | M-OR2: C on the true line, this one on the false line, one tap later |
| 3 | F | !E | M-AND1: the same line as !D, the same tap (SE(y) = SE(x): the wired-OR of two inputs in one switch cell) |
| 4 | T | term | termination on the true line: OUT = 1 when no input switch fired |

## R2: (F & G & (H | I)) (OR with the result so far, M-OR3: it starts when the result so far is 0; a 1 discharges its true line)

| tap | line | switch | rule |
|---:|---|---|---|
| 1 | F | !F | first input of the cascaded race logic (M-OR3: it starts when the result so far is 0; a 1 discharges its true line) |
| 1 | F | !G | M-AND1: the same line as !F, the same tap (SE(y) = SE(x): the wired-OR of two inputs in one switch cell) |
| 2 | T | H | M-AND2: !G on the false line, this one on the true line, one tap later |
| 2 | T | I | M-OR1: the same line as H, the same tap (SE(y) = SE(x): the wired-OR of two inputs in one switch cell) |
| 3 | F | term | termination on the false line: OUT = 0 when no input switch fired |
