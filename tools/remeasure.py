#!/usr/bin/env python3
# ==============================================================================
# remeasure.py    Second measurement of figures from ngspice raw vectors
# ==============================================================================
#
# Run as
#   python3 tools/remeasure.py fit RAW VECTOR RATIO TEMP
#   python3 tools/remeasure.py settle DATA VD_FINAL VC_FINAL ENABLE
#   python3 tools/remeasure.py residual DATA TIME
#   python3 tools/remeasure.py thd DATA FREQUENCY PERIODS
#   python3 tools/remeasure.py band DATA
#   python3 tools/remeasure.py noise DATA F_LOW F_HIGH PEAK_DB

import math
import re
import sys

BOLTZMANN     = 8.617333262e-5   # k/q (V/K)
DENSITY_LOW   = 1e-12            # fit range, I_D per unit W/L (A)
DENSITY_HIGH  = 1e-9
FIT_POINTS    = 8                # fewest points in the fitted decade
HALF_POINTS   = 3                # fewest points in each half of it
STRAIGHT      = 0.05             # largest change of n across that decade
DECADE        = math.log(10.0)

SETTLE_VD     = 1e-3             # settling bands about the final values (V)
SETTLE_VC     = 5e-3
DRIFT_WINDOW  = 1e-3             # end of the run where vd may not drift (s)
DRIFT_LIMIT   = 0.1e-3           # (V)
CAPACITOR     = r"c\d+s\d+"      # capacitor columns of the startup bench (mV)


class Refused(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def finite(word):
    """The number that word spells, or None for anything else, nan and inf
    included."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_text(path, kind):
    try:
        with open(path, "rb") as handle:
            return handle.read().decode("latin-1")
    except FileNotFoundError:
        raise Refused(f"{path}: no such file")
    except IsADirectoryError:
        raise Refused(f"{path}: is a folder, not a {kind}")
    except OSError as error:
        raise Refused(f"{path}: cannot be read ({error.strerror})")


def read_raw(path):
    """Vectors of an ngspice ascii raw file as a dict of lower-case name and
    values, in file order."""
    text = read_text(path, "raw file")

    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    blocks = re.search(r"^Variables:[ \t\r]*\n(.*?)^Values:[ \t\r]*\n(.*)\Z", text, re.M | re.S)
    if not (count and points and blocks):
        raise Refused(f"{path}: not an ngspice ascii raw file")
    count = int(count.group(1))
    points = int(points.group(1))
    header, body = blocks.groups()

    names = []
    for line in header.strip().splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise Refused(f"{path}: unreadable variable line '{line.strip()}'")
        names.append(fields[1].lower())
    if len(names) != count:
        raise Refused(f"{path}: lists {len(names)} variables where its header says {count}")
    if count < 2:
        raise Refused(f"{path}: holds a sweep and no other vector")

    words = body.split()
    need = points * (count + 1)
    if len(words) != need:
        raise Refused(f"{path}: holds {len(words)} numbers where {points} points "
                      f"of {count} variables need {need}")

    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise Refused(f"{path}: point {point} is out of order (index '{row[0]}')")
        for column, word in zip(columns, row[1:]):
            value = finite(word)
            if value is None:
                raise Refused(f"{path}: '{word}' at point {point} is not a number")
            column.append(value)
    return {name: numpy.array(column) for name, column in zip(names, columns)}


def read_columns(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as a dict of lower-case name and values in file order. The
    first column must be scale (time or frequency) and rise strictly."""
    text = read_text(path, "wrdata file")

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise Refused(f"{path}: is empty")
    names = [name.lower() for name in lines[0]]
    if names[0] != scale:
        raise Refused(f"{path}: the first column is '{lines[0][0]}', not {scale}, so it was not "
                      f"written with wr_singlescale and wr_vecnames")
    if len(set(names)) != len(names):
        raise Refused(f"{path}: names a column twice")
    if len(lines) < 3:
        raise Refused(f"{path}: holds {len(lines) - 1} rows, too few to measure")

    rows = []
    for position, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise Refused(f"{path}: line {position} holds {len(fields)} numbers where the header "
                          f"names {len(names)} columns")
        row = []
        for word in fields:
            value = finite(word)
            if value is None:
                raise Refused(f"{path}: '{word}' on line {position} is not a number")
            row.append(value)
        rows.append(row)
    values = numpy.array(rows)
    falls = numpy.nonzero(numpy.diff(values[:, 0]) <= 0)[0]
    if len(falls):
        raise Refused(f"{path}: {scale} does not rise at line {falls[0] + 3}")
    return {name: values[:, column] for column, name in enumerate(names)}


def column(columns, path, name):
    if name not in columns:
        raise Refused(f"{path}: no column {name} (it has {', '.join(columns)})")
    return columns[name]


# ------------------------------------------------------------------------------
# Weak-inversion fit
# ------------------------------------------------------------------------------

def line(xs, ys):
    """Least-squares line through xs and ys as (slope, intercept)."""
    x_mean = xs.mean()
    y_mean = ys.mean()
    slope = ((xs - x_mean) * (ys - y_mean)).sum() / ((xs - x_mean) ** 2).sum()
    return slope, y_mean - slope * x_mean


# Only the points with I_D in [1e-12, 1e-9] A times W/L are used, and they
# must rise strictly with V_SG. A window starts at each point and holds every
# point up to one decade above it. It counts when some point in range lies
# above the decade, so that the decade is whole, and when it holds 8 points or
# more. ln I = a + b V_SG is fitted to each window, and the steepest one (the
# first of equals) gives n = 1 / (b U_T) and I_D0 = exp(a). The window is then
# cut at half a decade and each half fitted alone. A change of n between the
# halves of more than 5 % of n means the sweep never reaches weak inversion.
def fit(vsg, current, ratio, temp):
    thermal = BOLTZMANN * (temp + 273.15)
    low = DENSITY_LOW * ratio
    high = DENSITY_HIGH * ratio

    # points in range, by V_SG
    order = numpy.argsort(vsg, kind="stable")
    vsg = vsg[order]
    current = current[order]
    inside = (current >= low) & (current <= high)
    xs = vsg[inside]
    ys = numpy.log(current[inside])
    for point in range(1, len(xs)):
        if xs[point] <= xs[point - 1] or ys[point] <= ys[point - 1]:
            raise Refused(f"the drain current does not rise with V_SG at {xs[point]:.3f} V")

    # steepest whole decade
    best = None
    for start in range(len(ys)):
        top = ys[start] + DECADE
        end = int(numpy.searchsorted(ys, top, side="right")) - 1
        if end + 1 >= len(ys):
            break
        if end - start + 1 < FIT_POINTS:
            continue
        slope, intercept = line(xs[start:end + 1], ys[start:end + 1])
        if best is None or slope > best[0]:
            best = (slope, intercept, start, end)
    if best is None:
        raise Refused(f"never reaches weak inversion: no decade of {FIT_POINTS} or more "
                      f"points between {low:.3g} and {high:.3g} A")
    slope, intercept, start, end = best
    n = 1.0 / (slope * thermal)

    # straightness of the two halves
    window = slice(start, end + 1)
    lower = ys[window] <= ys[start] + DECADE / 2
    halves = []
    for part in (lower, ~lower):
        if part.sum() < HALF_POINTS:
            raise Refused(f"the fitted decade has fewer than {HALF_POINTS} points in one half")
        half_slope, _ = line(xs[window][part], ys[window][part])
        halves.append(1.0 / (half_slope * thermal))
    bend = abs(halves[1] - halves[0]) / n
    if bend > STRAIGHT:
        raise Refused(f"never reaches weak inversion: n changes by {100 * bend:.1f} % across "
                      f"the steepest decade ({math.exp(ys[start]):.3g} to {math.exp(ys[end]):.3g} A)")
    return n, math.exp(intercept)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def settle(time, vd, vc, vd_final, vc_final, enable):
    """Last time, in s after enable, at which vd lies more than 1 mV from
    vd_final or vc more than 5 mV from vc_final, 0 if never; and the largest
    change of vd from its last value over the last millisecond of the run."""
    outside = (numpy.abs(vd - vd_final) > SETTLE_VD) | (numpy.abs(vc - vc_final) > SETTLE_VC)
    last = time[outside].max() - enable if outside.any() else 0.0
    tail = time >= time[-1] - DRIFT_WINDOW
    drift = numpy.abs(vd[tail] - vd[-1]).max()
    return max(last, 0.0), drift


# ------------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------------

HARMONICS     = 9                # highest harmonic in the THD
GRID          = 1024             # points of the uniform grid per period


def harmonics(time, values, frequency, periods):
    """Peak amplitudes of harmonics 1 to 9 of values over the last periods
    whole periods of the run, from values interpolated onto a uniform grid."""
    span = periods / frequency
    points = GRID * periods
    grid = time[-1] - span + numpy.arange(points) * (span / points)
    samples = numpy.interp(grid, time, values)
    orders = numpy.arange(1, HARMONICS + 1)
    turns = numpy.exp(-2j * numpy.pi * frequency * numpy.outer(orders, grid - grid[0]))
    return 2 * numpy.abs(turns @ samples) / points


def thd_command(arguments):
    if len(arguments) != 3:
        raise Refused(f"thd takes the 3 arguments DATA FREQUENCY PERIODS, got {len(arguments)}")
    path, frequency, periods = arguments
    frequency = positive(frequency, "frequency")
    if not re.fullmatch(r"[1-9][0-9]*", periods):
        raise Refused(f"periods '{periods}' is not a whole count of periods")
    periods = int(periods)

    columns = read_columns(path)
    time = columns["time"]
    vd = column(columns, path, "vd")
    vin = column(columns, path, "vin")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise Refused(f"{path}: the run of {time[-1] - time[0]:.6g} s is shorter than "
                      f"{periods} periods of {frequency:.6g} Hz")

    output = harmonics(time, vd, frequency, periods)
    if not output[0] > 0:
        raise Refused(f"{path}: vd holds no fundamental at {frequency:.6g} Hz")
    distortion = math.sqrt((output[1:] ** 2).sum()) / output[0]
    print(f"thd_pct = {100 * distortion:.6g}")
    print(f"vin_mv = {1e3 * harmonics(time, vin, frequency, periods)[0]:.6g}")


# ------------------------------------------------------------------------------
# Band and input noise
# ------------------------------------------------------------------------------

EDGE_DB       = 3                # band edges under the peak (dB)
BAND_SLACK    = 1e-5             # rounding of the noise sweep's ends in the deck


def edge(frequency, gain, level, one, other):
    """Frequency between points one and other at which gain is level, by
    linear interpolation in log f."""
    share = (level - gain[one]) / (gain[other] - gain[one])
    low = math.log(frequency[one])
    return math.exp(low + share * (math.log(frequency[other]) - low))


def band(frequency, gain):
    """Peak of gain in dB and the crossings 3 dB under it nearest the peak on
    either side, as (peak, low, high), an edge outside the sweep as None."""
    top = int(numpy.argmax(gain))
    level = gain[top] - EDGE_DB
    below = numpy.nonzero(gain[:top] < level)[0]
    above = numpy.nonzero(gain[top + 1:] < level)[0]
    low = high = None
    if len(below):
        low = edge(frequency, gain, level, below[-1], below[-1] + 1)
    if len(above):
        high = edge(frequency, gain, level, top + above[0], top + above[0] + 1)
    return gain[top], low, high


def band_command(arguments):
    if len(arguments) != 1:
        raise Refused(f"band takes the 1 argument DATA, got {len(arguments)}")
    path = arguments[0]
    columns = read_columns(path, "frequency")
    frequency = columns["frequency"]
    gain = column(columns, path, "gain_db")
    if frequency[0] <= 0:
        raise Refused(f"{path}: the sweep starts at {frequency[0]:.6g} Hz, not above 0")

    peak, low, high = band(frequency, gain)
    for value, side in ((low, "under"), (high, "over")):
        if value is None:
            raise Refused(f"{path}: gain_db stays within {EDGE_DB} dB of its peak of {peak:.4g} dB "
                          f"{side} the peak, so that edge lies outside the sweep")
    print(f"k_db = {peak:.6g}")
    print(f"f_low_hz = {low:.6g}")
    print(f"f_high_hz = {high:.6g}")
    print(f"fc_hz = {math.sqrt(low * high):.6g}")


# The deck's noise sweep runs from f_low to f_high as its print rounds them,
# so ends within 1e-5 of the sweep's own are taken as the sweep's.
def noise_command(arguments):
    if len(arguments) != 4:
        raise Refused(f"noise takes the 4 arguments DATA F_LOW F_HIGH PEAK_DB, got {len(arguments)}")
    path, low, high, peak = arguments
    low = positive(low, "f_low")
    high = positive(high, "f_high")
    peak = number(peak, "peak_db")
    if low >= high:
        raise Refused(f"f_low of {low:.6g} Hz is not under f_high of {high:.6g} Hz")

    columns = read_columns(path, "frequency")
    frequency = columns["frequency"]
    spectrum = column(columns, path, "onoise_spectrum")
    if spectrum.min() < 0:
        raise Refused(f"{path}: onoise_spectrum holds {spectrum.min():.6g}, not a noise density")
    if low < frequency[0] * (1 - BAND_SLACK) or high > frequency[-1] * (1 + BAND_SLACK):
        raise Refused(f"{path}: the band of {low:.6g} to {high:.6g} Hz is not inside the sweep "
                      f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")

    # trapezoids of the density squared over the band
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    inside = frequency[(frequency > low) & (frequency < high)]
    grid = numpy.concatenate(([low], inside, [high]))
    density = numpy.interp(grid, frequency, spectrum) ** 2
    power = float(((density[1:] + density[:-1]) * numpy.diff(grid)).sum() / 2)
    print(f"vin_uvrms = {1e6 * math.sqrt(power) / 10 ** (peak / 20):.6g}")


# ------------------------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------------------------

def positive(text, name):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise Refused(f"{name} '{text}' is not a positive number")
    return value


def fit_command(arguments):
    if len(arguments) != 4:
        raise Refused(f"fit takes the 4 arguments RAW VECTOR RATIO TEMP, got {len(arguments)}")
    path, vector, ratio, temp = arguments
    ratio = positive(ratio, "ratio")
    try:
        celsius = float(temp)
    except ValueError:
        celsius = math.nan
    if not (math.isfinite(celsius) and celsius > -273.15):
        raise Refused(f"temperature '{temp}' is not a temperature in C")

    vectors = read_raw(path)
    names = list(vectors)
    vector = vector.lower()
    if vector not in vectors:
        raise Refused(f"{path}: no vector {vector} (it has {', '.join(names)})")
    if vector == names[0]:
        raise Refused(f"{path}: {vector} is the sweep, not a drain current")

    # The sweep source sits on the gate with the source at ground, so V_SG is
    # its negative.
    try:
        n, id0 = fit(-vectors[names[0]], vectors[vector], ratio, celsius)
    except Refused as error:
        raise Refused(f"{path}: {vector}: {error}")
    print(f"n = {n:.6g}")
    print(f"id0 = {id0:.6g}")


def number(text, name):
    value = finite(text)
    if value is None:
        raise Refused(f"{name} '{text}' is not a number")
    return value


def inside_run(time, path, at, name):
    if not (time[0] <= at <= time[-1]):
        raise Refused(f"{path}: {name} of {at:.6g} s lies outside the run "
                      f"({time[0]:.6g} to {time[-1]:.6g} s)")


def settle_command(arguments):
    if len(arguments) != 4:
        raise Refused(f"settle takes the 4 arguments DATA VD_FINAL VC_FINAL ENABLE, "
                      f"got {len(arguments)}")
    path, vd_final, vc_final, enable = arguments
    vd_final = number(vd_final, "vd_final")
    vc_final = number(vc_final, "vc_final")
    enable = number(enable, "enable")
    if enable < 0:
        raise Refused(f"enable '{arguments[3]}' is not a time in s")

    columns = read_columns(path)
    time = columns["time"]
    vd = column(columns, path, "vd")
    vc = column(columns, path, "vc")
    inside_run(time, path, enable, "enable")
    if time[-1] - DRIFT_WINDOW < time[0]:
        raise Refused(f"{path}: the run is shorter than the {1e3 * DRIFT_WINDOW:g} ms "
                      f"that the drift is judged over")

    last, drift = settle(time, vd, vc, vd_final, vc_final, enable)
    if drift > DRIFT_LIMIT:
        raise Refused(f"{path}: vd drifts by {1e3 * drift:.4g} mV over the last "
                      f"{1e3 * DRIFT_WINDOW:g} ms of the run, more than {1e3 * DRIFT_LIMIT:g} mV")
    print(f"settle_ms = {1e3 * last:.6g}")
    print(f"drift_mv = {1e3 * drift:.6g}")


def residual_command(arguments):
    if len(arguments) != 2:
        raise Refused(f"residual takes the 2 arguments DATA TIME, got {len(arguments)}")
    path, at = arguments
    at = number(at, "time")

    columns = read_columns(path)
    time = columns["time"]
    names = [name for name in columns if re.fullmatch(CAPACITOR, name)]
    if not names:
        raise Refused(f"{path}: no capacitor column (it has {', '.join(columns)})")
    inside_run(time, path, at, "time")

    greatest = 0.0
    for name in names:
        value = abs(float(numpy.interp(at, time, columns[name])))
        greatest = max(greatest, value)
        print(f"{name}_mv = {value:.6g}")
    print(f"residual_mv = {greatest:.6g}")


def main(arguments):
    commands = {"fit": fit_command, "settle": settle_command, "residual": residual_command,
                "thd": thd_command, "band": band_command, "noise": noise_command}
    if not arguments:
        raise Refused(f"no subcommand (known: {', '.join(commands)})")
    if arguments[0] not in commands:
        raise Refused(f"unknown subcommand '{arguments[0]}' (known: {', '.join(commands)})")
    commands[arguments[0]](arguments[1:])


# numpy is imported inside the guard so that a missing install gives one line
# and no traceback.
if __name__ == "__main__":
    try:
        import numpy
        main(sys.argv[1:])
    except ImportError as error:
        print(f"remeasure: {error.name or 'a module'} is not installed", file=sys.stderr)
        sys.exit(1)
    except Refused as error:
        print(f"remeasure: {error}".replace("\n", " "), file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"remeasure: internal fault, {type(error).__name__}: {error}".replace("\n", " "),
              file=sys.stderr)
        sys.exit(1)
