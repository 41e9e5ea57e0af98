"""Types out the input PWLs of benches/cmp.sp and its expected decisions."""

# decision k at the rising edge (k+1)*T, inputs half the difference each side of the level
T = 125e-9
LEVEL = 0.4
seq = [1, -1, 1, 1, -1, -1, 1, -1, 50, -1, -50, 1, 1, -1, 1, -1, -50, -1, 50, 1]
points = [(0, seq[0])]
for k in range(1, len(seq)):
    t = (k + 1) * T - 40e-9
    points += [(t, seq[k - 1]), (t + 1e-9, seq[k])]

for name, sign in (("vp ap 0", 1), ("vn an 0", -1)):
    pairs = [f"{t * 1e9:.0f}n {LEVEL + sign * v * 0.5e-3:.4f}" for t, v in points]
    print(f"{name} PWL(")
    for i in range(0, len(pairs), 6):
        closing = ")" if i + 6 >= len(pairs) else ""
        print("+ " + " ".join(pairs[i:i + 6]) + closing)
print(" ".join("1" if v > 0 else "0" for v in seq))
