# Agreement figure with a sign

The loop bench first printed the agreement as the model's DC error minus the transistors', in % FS. The
row bounds the figure from above only, so a model reading any amount below the transistors would have
passed it; the first run at tt printed -0.2143% FS and was judged met on that reading alone. The bench now
prints the size of the difference as agreement_pct_fs and the signed difference apart as
model_minus_transistors_pct_fs.
