# Ideal OTA gain of the model

The model's ideal parameter set first gave each OTA a flat gain of 1e9. The codes of that model then
parted from measure::ideal_loop's on the same input, first at clocks 349, 731, 2058 and 6906 of four test
inputs: the leak of a finite gain builds up in the states until a code near a threshold flips. At 1e12 one
of three 20,000-clock runs still parted (at clock 9557). The ideal set now uses 1e15, and the known-answer
tests of tests/model.test match the ideal loop clock for clock over 4000 clocks. These runs were made while
the model was written and are not kept as records.
