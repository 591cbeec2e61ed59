addpath .
load integ1
gds write integ1.gds
quit -noprompt
