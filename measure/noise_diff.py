from measure import noise
from measure.cli import Parser, main_wrapper, run_dir

FREQUENCIES = (5.15e9, 5.50e9, 5.85e9)
SOURCE_RESISTANCE = 100.0


def figures(folder, temp_kelvin):
    table = noise.read_table(folder)
    figures_db = [noise.noise_figure_db(noise.density_at(table, freq), temp_kelvin, SOURCE_RESISTANCE)
                  for freq in FREQUENCIES]
    return {"nf_hg_db": max(figures_db)}


def body(argv):
    parser = Parser(prog="measure.noise_diff")
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--temp", help="corner temperature in Celsius")
    args = parser.parse_args(argv)
    folder = run_dir(args.folder)
    return figures(folder, noise.corner_kelvin(args.temp))


def main(argv=None):
    return main_wrapper("measure.noise_diff", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
