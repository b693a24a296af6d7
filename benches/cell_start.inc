* RUNNING EXTREMES
* One element a cell (0 latched, 1 plain, 2 symmetric), in the const plot, so every analysis's plot can
* reach them. Each starts on the failing side and the first measured point replaces it, so a cell that
* was never measured prints a failing figure.
let cell = 0
let points = vector(3)*0
let high = vector(3)*0
let low = vector(3)*0+100
let rail_high = vector(3)*0
let rail_low = vector(3)*0
let switch_high = vector(3)*0
let switch_low = vector(3)*0+100
let crossing_low = vector(3)*0
let crossing_high = vector(3)*0+100
let delay_fast = vector(3)*0
let delay_slow = vector(3)*0
let tap_duty = vector(3)*0+100
let tap_swing = vector(3)*0
