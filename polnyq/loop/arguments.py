"""Arguments of polnyq loop, kept apart so that the other subcommands need not import numba."""

AGAINST = ("pydsm",)


def add_parser(commands):
    sub = commands.add_parser("loop", help="loop model: NTF, SQNR against OSR, states, bench")
    sub.add_argument("spec", nargs="?", help="modulator spec, such as specs/integrator.toml")
    sub.add_argument("--csv", action="store_true", help="print only the SQNR table, as CSV")
    sub.add_argument("--bench", action="store_true", help="print simulation samples per second")
    sub.add_argument("--osr", help="OSRs of the table, comma separated (default 16,32,64,128,256)")
    sub.add_argument("--delta", help="path mismatch, such as 0.001 or 0.1%% (default 0.1%%)")
    sub.add_argument("--points", type=int, help="points of each spectrum (default 262144)")
    sub.add_argument("--records", type=int, help="spectra averaged (default 16)")
    sub.add_argument("--plots", default="build/loop", help="folder for the PNG plots")
    sub.add_argument("--bench-samples", type=int, help="samples of each bench run (default 2^20)")
    sub.add_argument("--bench-members", type=int, help="deltas in the bench ensemble (default 64)")
    sub.add_argument("--against", choices=AGAINST,
                     help="second simulator: with a spec, SQNR at delta 0 from both; with --bench, "
                          "both speeds side by side on one core")
    sub.add_argument("--bench-runs", type=int,
                     help="timed runs of each simulator with --against (default 5)")
    return sub
