# Bias generator above its power budget

The plan gives the bias generator 5 uW. The constant-gm core takes 4.4 uW at tt, and its three 1 uA
outputs add 5.9 uW delivered into the receiving blocks, 10.4 uW in all. The outputs are counted in the plan
under the blocks that use them, so the excess over the plan is in the core's reference branch and its
cascode bias. The whole modulator draws 63 uW at tt (loop bench in the CI run, schematic), inside both the 130 uW row and the 80 uW stretch row,
so the core was left as it is.
