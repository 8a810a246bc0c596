"""Writes the made-up rank-deck logs of tests/calibration.test.

python3 make_rank_logs.py, from this folder. Each code's first crossing is
at 20 ns and its last one period later; the periods are those of README.
"""

CODES = [("l4s0", 10.0), ("l6s0", 12.0), ("l6s7", 19.0), ("l7s0", 12.5),
         ("l5s4", 15.3), ("l7s7", 19.2)]


def good():
    lines = ["Circuit: TRO codes of the delay model at the short form's cap", "",
             "No. of Data Rows : 205"]
    for name, period in CODES:
        first = 20.0
        lines += [f"{name}_first = {first * 1e-9:.5E}",
                  f"{name}_last = {(first + period) * 1e-9:.5E}",
                  f"{name}_high = {(first + period + 0.1) * 1e-9:.5E}",
                  f"{name}_low = {(first + period / 2) * 1e-9:.5E}",
                  f"{name}_retries = 0"]
    lines += ["supply = 1.2", "probe_period = 4.70000E-09", "simulated = 314.789",
              "ngspice-45 done"]
    return "\n".join(lines) + "\n"


def main():
    text = good()
    cases = {
        "rank_good.txt": text,
        "rank_missing.txt": text.replace("l6s7_last = 3.90000E-08\n", ""),
        "rank_no_crossing.txt": text.replace("l7s7_low = 2.96000E-08", "l7s7_low = 0"),
        "rank_wrong_supply.txt": text.replace("supply = 1.2", "supply = 1.08"),
        "rank_garbled.txt": text.replace("l5s4_last = 3.53000E-08",
                                         "l5s4_last = 3.53Warning: step000E-08"),
    }
    for name, content in cases.items():
        with open(name, "w") as handle:
            handle.write(content)


if __name__ == "__main__":
    main()
