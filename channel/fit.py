#!/usr/bin/env python3
import argparse
import pathlib

import numpy as np
import skrf
from scipy.optimize import nnls
from skrf.media import DefinedGammaZ0, DistributedCircuit

HERE = pathlib.Path(__file__).resolve().parent
SPICE_PATH = HERE / "channel.spice"
PLOT_PATH = HERE.parent / "doc" / "channel_loss.png"

# NET
Z_REF = 50.0
F_NYQUIST = 500e6
LOSS_DB = 9.0                       # S21 at F_NYQUIST, DRAM pin to PHY pad

# PACKAGES
C_DRAM_PIN = 0.8e-12
L_DRAM_PACKAGE = 1.0e-9
C_CONTROLLER_BALL = 0.2e-12
L_CONTROLLER_PACKAGE = 1.2e-9

# BOARD TRACE
LENGTH = 0.100                      # m
Z_LINE = 50.0
DELAY_PER_METRE = 6.67e-9           # s/m, effective permittivity 4.0
L_LINE = Z_LINE * DELAY_PER_METRE   # H/m
C_LINE = DELAY_PER_METRE / Z_LINE   # F/m
R_DC = 20.0                         # ohm/m
LOSS_TANGENT = 0.02

# LADDER
SECTIONS = 4
FRACTION = 0.3                      # starting share of the trace's L and C held in the ladder
SKIN_POLES = (5e6, 24.5e6, 122e6, 600e6, 3e9)    # Hz, corners of the R||L skin branches
DIELECTRIC_POLES = (300e6, 3e9)     # Hz, corners of the series G-C branches
FIT_BAND = (10e6, 2e9)

# PAIR COUPLING
INDUCTIVE_OVER_CAPACITIVE = 2.0     # K over Cm/C, as on a microstrip
FEXT_TARGET = 0.03                  # peak FEXT over the aggressor's own received peak

# PULSE
UI = 1e-9
EDGE = 40e-12


# LINE EQUATIONS

def line_resistance(f, skin):
    return R_DC + skin * np.sqrt(f)


def line_series_impedance(f, skin):
    # Internal reactance of a skin-limited conductor equals its skin resistance.
    return line_resistance(f, skin) + 1j * skin * np.sqrt(f) + 2j * np.pi * f * L_LINE


def line_conductance(f):
    return 2 * np.pi * f * C_LINE * LOSS_TANGENT


def line_shunt_admittance(f):
    return line_conductance(f) + 2j * np.pi * f * C_LINE


# DISTRIBUTED NETS

def frequency(f):
    return skrf.Frequency.from_f(np.asarray(f, float), unit="hz")


def distributed_net(f, series, shunt):
    """Packages around LENGTH of line with per-metre series impedance and shunt admittance."""
    freq = frequency(f)
    omega = 2 * np.pi * freq.f
    z = series(freq.f)
    y = shunt(freq.f)
    lumped = DefinedGammaZ0(freq, z0=Z_REF)
    line = DistributedCircuit(freq, z0_port=Z_REF, R=z.real, L=z.imag / omega, G=y.real, C=y.imag / omega)
    return (lumped.shunt_capacitor(C_DRAM_PIN) ** lumped.inductor(L_DRAM_PACKAGE)
            ** line.line(LENGTH, "m")
            ** lumped.shunt_capacitor(C_CONTROLLER_BALL) ** lumped.inductor(L_CONTROLLER_PACKAGE))


def equation_net(f, skin):
    return distributed_net(f, lambda x: line_series_impedance(x, skin), line_shunt_admittance)


# The skin coefficient is solved for LOSS_DB. It comes out well above that of a plain copper trace, because the
# net stands in for a long, narrow route.
def solve_skin():
    skin = 0.02
    for _ in range(30):
        loss = -equation_net([F_NYQUIST], skin).s_db[0, 1, 0]
        if abs(loss - LOSS_DB) < 1e-5:
            return skin
        skin *= (LOSS_DB / loss) ** 1.5
    raise RuntimeError("skin coefficient did not converge")


SKIN = solve_skin()


# BRANCH FITS

def fit_skin_branches():
    """R||L branches in series whose sum follows SKIN * sqrt(f) * (1 + j), per metre. Errors count against the
    whole series resistance and reactance of the line."""
    f = np.geomspace(*FIT_BAND, 200)
    s = 2j * np.pi * f
    poles = 2 * np.pi * np.array(SKIN_POLES)
    target = SKIN * np.sqrt(f) * (1 + 1j)
    basis = s[:, None] / (poles[None, :] + s[:, None])
    whole = line_series_impedance(f, SKIN)
    matrix = np.vstack([basis.real / whole.real[:, None], basis.imag / whole.imag[:, None]])
    rhs = np.concatenate([target.real / whole.real, target.imag / whole.imag])
    resistance, _ = nnls(matrix, rhs)
    keep = resistance > 0
    return resistance[keep], resistance[keep] / poles[keep]


def fit_dielectric_branches():
    """Series G-C branches whose conductance follows G(f), per metre. Errors count against the whole loss, with
    the conductor loss taken as the equivalent conductance R / Z0^2."""
    f = np.geomspace(*FIT_BAND, 200)
    omega = 2 * np.pi * f
    tau = 1 / (2 * np.pi * np.array(DIELECTRIC_POLES))
    target = line_conductance(f)
    basis = omega[:, None] ** 2 * tau[None, :] / (1 + (omega[:, None] * tau[None, :]) ** 2)
    weight = 1 / (target + line_resistance(f, SKIN) / Z_LINE ** 2)
    capacitance, _ = nnls(basis * weight[:, None], target * weight)
    keep = capacitance > 0
    return tau[keep] / capacitance[keep], capacitance[keep]


SKIN_R, SKIN_L = fit_skin_branches()
DIELECTRIC_R, DIELECTRIC_C = fit_dielectric_branches()


def skin_impedance(f, r, l):
    s = 2j * np.pi * np.asarray(f, float)
    return sum(rk * s * lk / (rk + s * lk) for rk, lk in zip(r, l))


def dielectric_admittance(f, r, c):
    s = 2j * np.pi * np.asarray(f, float)
    return sum(s * ck / (1 + s * rk * ck) for rk, ck in zip(r, c))


def plain_capacitance(capacitance, r, c):
    """Capacitor left beside the G-C branches so that the total matches `capacitance` at F_NYQUIST."""
    return capacitance - dielectric_admittance(F_NYQUIST, r, c).imag / (2 * np.pi * F_NYQUIST)


def branch_net(f):
    """The distributed line rebuilt from the fitted branches. The ladder is fitted to this causal line."""
    c_plain = plain_capacitance(C_LINE, DIELECTRIC_R, DIELECTRIC_C)
    series = lambda x: R_DC + skin_impedance(x, SKIN_R, SKIN_L) + 2j * np.pi * x * L_LINE
    shunt = lambda x: dielectric_admittance(x, DIELECTRIC_R, DIELECTRIC_C) + 2j * np.pi * x * c_plain
    return distributed_net(f, series, shunt)


# LADDER

class Ladder:
    """Element values of one net's ladder from four numbers: the logarithmic scales of the skin branches, of the
    dielectric branches and of the share of the trace's L and C held in the ladder, and the flight delay in ns.
    Series groups 0 and SECTIONS are half groups, so the ladder is a cascade of symmetric T sections."""

    def __init__(self, vector):
        self.vector = np.asarray(vector, float)
        skin, dielectric, fraction = np.exp(self.vector[:3])
        piece = LENGTH / SECTIONS
        self.fraction = fraction
        self.r_dc = R_DC * piece
        self.inductance = L_LINE * piece * fraction
        self.skin_r = SKIN_R * piece * skin
        self.skin_l = SKIN_L * piece * skin
        self.dielectric_r = DIELECTRIC_R / (piece * dielectric)
        self.dielectric_c = DIELECTRIC_C * piece * dielectric
        self.section_capacitance = C_LINE * piece * fraction
        self.capacitance = plain_capacitance(self.section_capacitance, self.dielectric_r, self.dielectric_c)
        self.flight = self.vector[3] * 1e-9
        # The fit may raise the dielectric loss to stand in for the loss shape of the trace that the T line
        # carries. Keep at least a third of the section C in the plain capacitor so that the ladder stays a line.
        if self.capacitance < self.section_capacitance / 3 or self.flight <= 0:
            raise ValueError("ladder not realisable")

    @classmethod
    def start(cls):
        return cls([0, 0, np.log(FRACTION), (1 - FRACTION) * LENGTH * DELAY_PER_METRE * 1e9])

    def scaled_skin(self, factor):
        vector = self.vector.copy()
        vector[0] += np.log(factor)
        return Ladder(vector)

    def section_delay(self):
        return np.sqrt(self.inductance * (self.capacitance + self.dielectric_c.sum()))

    def series_impedance(self, f, half=False):
        s = 2j * np.pi * np.asarray(f, float)
        z = self.r_dc + s * self.inductance
        for r, l in zip(self.skin_r, self.skin_l):
            z = z + r * s * l / (r + s * l)
        return z / 2 if half else z

    def shunt_admittance(self, f):
        s = 2j * np.pi * np.asarray(f, float)
        y = s * self.capacitance
        for r, c in zip(self.dielectric_r, self.dielectric_c):
            y = y + s * c / (1 + s * r * c)
        return y


# CASCADE

def chain(blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = total @ block
    return total


def series_block(z):
    """ABCD of a series element, z of shape (nf,) or (nf, n, n)."""
    z = z if z.ndim == 3 else z[:, None, None]
    n = z.shape[1]
    block = np.tile(np.eye(2 * n, dtype=complex), (z.shape[0], 1, 1))
    block[:, :n, n:] = z
    return block


def shunt_block(y):
    y = y if y.ndim == 3 else y[:, None, None]
    n = y.shape[1]
    block = np.tile(np.eye(2 * n, dtype=complex), (y.shape[0], 1, 1))
    block[:, n:, :n] = y
    return block


def line_block(f, delay, n=1):
    theta = 2 * np.pi * np.asarray(f, float) * delay
    eye = np.eye(n)
    block = np.zeros((len(theta), 2 * n, 2 * n), complex)
    block[:, :n, :n] = np.cos(theta)[:, None, None] * eye
    block[:, n:, n:] = np.cos(theta)[:, None, None] * eye
    block[:, :n, n:] = 1j * Z_REF * np.sin(theta)[:, None, None] * eye
    block[:, n:, :n] = 1j / Z_REF * np.sin(theta)[:, None, None] * eye
    return block


def abcd_to_s(abcd):
    """S matrix of a 2n-port from its ABCD, near-end ports first, all in Z_REF."""
    n = abcd.shape[1] // 2
    eye = np.eye(n)
    plus = np.hstack([eye, Z_REF * eye]) / (2 * np.sqrt(Z_REF))
    minus = np.hstack([eye, -Z_REF * eye]) / (2 * np.sqrt(Z_REF))
    incident = np.concatenate([plus @ abcd, np.broadcast_to(minus, abcd.shape[:1] + minus.shape)], axis=1)
    reflected = np.concatenate([minus @ abcd, np.broadcast_to(plus, abcd.shape[:1] + plus.shape)], axis=1)
    return reflected @ np.linalg.inv(incident)


def net_blocks(f, ladder, n=1, inductive=0.0, capacitive=0.0):
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    eye = np.eye(n)
    mutual = np.ones((n, n)) - eye

    def diagonal(values):
        return values[:, None, None] * eye

    mutual_z = s[:, None, None] * ladder.inductance * inductive * mutual
    coupled_y = s[:, None, None] * ladder.section_capacitance * capacitive * (n * eye - np.ones((n, n)))

    blocks = [shunt_block(diagonal(s * C_DRAM_PIN)), series_block(diagonal(s * L_DRAM_PACKAGE))]
    for k in range(SECTIONS + 1):
        half = k in (0, SECTIONS)
        z = diagonal(ladder.series_impedance(f, half)) + mutual_z * (0.5 if half else 1.0)
        blocks.append(series_block(z))
        if k < SECTIONS:
            blocks.append(shunt_block(diagonal(ladder.shunt_admittance(f)) + coupled_y))
    blocks += [line_block(f, ladder.flight, n),
               shunt_block(diagonal(s * C_CONTROLLER_BALL)), series_block(diagonal(s * L_CONTROLLER_PACKAGE))]
    return chain(blocks)


def ladder_net(f, ladder):
    """Two-port model of one net: port 1 dram, port 2 pad."""
    return skrf.Network(frequency=frequency(f), s=abcd_to_s(net_blocks(f, ladder)), z0=Z_REF)


def ladder_pair(f, ladder, coupling):
    """Four-port model of the pair in the order of chan_pair: dram_v, pad_v, dram_a, pad_a."""
    inductive, capacitive = coupling
    s = abcd_to_s(net_blocks(f, ladder, 2, inductive, capacitive))
    order = [0, 2, 1, 3]
    return skrf.Network(frequency=frequency(f), s=s[:, order][:, :, order], z0=Z_REF)


# LADDER FIT

def fit_ladder():
    """Levenberg-Marquardt on the log ratio of the ladder's S21 to the branch line's, over FIT_BAND."""
    f = np.geomspace(*FIT_BAND, 120)
    reference = branch_net(f).s[:, 1, 0]

    def residual(vector):
        try:
            error = np.log(ladder_net(f, Ladder(vector)).s[:, 1, 0] / reference)
        except ValueError:
            return None
        return np.concatenate([error.real, error.imag])

    vector = Ladder.start().vector
    r = residual(vector)
    cost = r @ r
    damping = 1e-3
    for _ in range(200):
        jacobian = np.empty((len(r), len(vector)))
        for k in range(len(vector)):
            step = np.zeros_like(vector)
            step[k] = 1e-6
            moved = residual(vector + step)
            if moved is None:
                step[k] = -1e-6
                moved = residual(vector + step)
            jacobian[:, k] = (moved - r) / step[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while damping < 1e10:
            trial = vector - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            r_trial = residual(trial)
            if r_trial is not None and r_trial @ r_trial < cost:
                break
            damping *= 4
        else:
            break
        improvement = cost - r_trial @ r_trial
        vector, r, cost = trial, r_trial, r_trial @ r_trial
        damping /= 3
        if improvement < 1e-9 * cost:
            break
    return Ladder(vector)


def trim_loss(ladder):
    """Scale the skin branches so that the net loses exactly LOSS_DB at F_NYQUIST."""
    factor = 1.0
    for _ in range(30):
        trial = ladder.scaled_skin(factor)
        loss = -ladder_net([F_NYQUIST], trial).s_db[0, 1, 0]
        if abs(loss - LOSS_DB) < 1e-5:
            return trial
        factor *= (LOSS_DB / loss) ** 1.5
    raise RuntimeError("ladder loss trim did not converge")


# PULSE RESPONSE

def pulse_source(dt, count, start=1e-9, width=UI, edge=EDGE):
    """Unit trapezoid with linear edges and 50 % width `width`, as PULSE(0 1 start edge edge width-edge)."""
    t = np.arange(count) * dt
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return t, rise - fall


def pulse_response(model, output, source_port=0, dt=1e-12, window=64e-9):
    """Voltage at port `output` for a unit pulse source behind Z_REF at `source_port`, every other port loaded
    with Z_REF. model maps frequencies to an skrf.Network."""
    count = int(round(window / dt))
    t, source = pulse_source(dt, count)
    f = np.fft.rfftfreq(count, dt)
    s = model(f).s[:, output, source_port]
    transfer = (s + (1.0 if output == source_port else 0.0)) / 2
    return t, np.fft.irfft(np.fft.rfft(source) * transfer, count)


# CROSSTALK

def crosstalk(ladder, coupling):
    """Peak FEXT at pad_v and peak NEXT at dram_v for a pulse on dram_a, over the aggressor's peak at pad_a."""
    model = lambda f: ladder_pair(f, ladder, coupling)
    _, aggressor = pulse_response(model, 3, 2, dt=5e-12, window=32e-9)
    _, far = pulse_response(model, 1, 2, dt=5e-12, window=32e-9)
    _, near = pulse_response(model, 0, 2, dt=5e-12, window=32e-9)
    return np.abs(far).max() / aggressor.max(), np.abs(near).max() / aggressor.max()


def solve_coupling(ladder):
    capacitive = 0.05
    for _ in range(30):
        fext, _ = crosstalk(ladder, (INDUCTIVE_OVER_CAPACITIVE * capacitive, capacitive))
        if abs(fext - FEXT_TARGET) < 1e-5:
            return INDUCTIVE_OVER_CAPACITIVE * capacitive, capacitive
        capacitive *= FEXT_TARGET / fext
    raise RuntimeError("coupling did not converge")


def design():
    ladder = trim_loss(fit_ladder())
    return ladder, solve_coupling(ladder)


# SPICE

def value(x):
    return f"{x:.6g}"


def net_lines(ladder, dram, pad, vss, tag=""):
    lines = ["* dram package",
             f"cpin{tag} {dram} {vss} {value(C_DRAM_PIN)}",
             f"lpkg_dram{tag} {dram} lad0{tag} {value(L_DRAM_PACKAGE)}",
             "* ladder"]
    for k in range(SECTIONS + 1):
        share = 0.5 if k in (0, SECTIONS) else 1.0
        start = f"lad{k}{tag}"
        end = f"lad{k + 1}{tag}" if k < SECTIONS else f"flight{tag}"
        nodes = [start] + [f"ser{k}_{j}{tag}" for j in range(len(ladder.skin_r) + 1)] + [end]
        lines.append(f"rdc{k}{tag} {nodes[0]} {nodes[1]} {value(ladder.r_dc * share)}")
        lines.append(f"l{k}{tag} {nodes[1]} {nodes[2]} {value(ladder.inductance * share)}")
        for j, (r, l) in enumerate(zip(ladder.skin_r, ladder.skin_l)):
            lines.append(f"rskin{k}_{j}{tag} {nodes[j + 2]} {nodes[j + 3]} {value(r * share)}")
            lines.append(f"lskin{k}_{j}{tag} {nodes[j + 2]} {nodes[j + 3]} {value(l * share)}")
        if k < SECTIONS:
            node = end
            lines.append(f"c{k + 1}{tag} {node} {vss} {value(ladder.capacitance)}")
            for j, (r, c) in enumerate(zip(ladder.dielectric_r, ladder.dielectric_c)):
                lines.append(f"rdiel{k + 1}_{j}{tag} {node} diel{k + 1}_{j}{tag} {value(r)}")
                lines.append(f"cdiel{k + 1}_{j}{tag} diel{k + 1}_{j}{tag} {vss} {value(c)}")
    lines += ["* flight delay",
              f"tflight{tag} flight{tag} {vss} board{tag} {vss} z0={value(Z_REF)} td={value(ladder.flight)} rel=10",
              "* controller package",
              f"cball{tag} board{tag} {vss} {value(C_CONTROLLER_BALL)}",
              f"lpkg_ctrl{tag} board{tag} {pad} {value(L_CONTROLLER_PACKAGE)}"]
    return lines


def spice_text(ladder, coupling):
    inductive, capacitive = coupling
    fext, next_ = crosstalk(ladder, coupling)
    lines = ["* Generated by channel/fit.py. Do not edit by hand, rerun python3 channel/fit.py instead.",
             f"* Each net loses {LOSS_DB:g} dB at {F_NYQUIST / 1e6:g} MHz in {Z_REF:g} ohm. The T line carries"
             f" {ladder.flight * 1e12:.0f} ps of flight.",
             f"* The pair is coupled by K = {inductive:.4f} and Cm = {capacitive:.4f} C in every ladder section."
             f" Peak FEXT is {100 * fext:.1f} % and peak NEXT {100 * next_:.1f} % of the aggressor's received pulse.",
             "",
             ".subckt chan_net dram pad vss"]
    lines += net_lines(ladder, "dram", "pad", "vss")
    lines += [".ends chan_net", "", ".subckt chan_pair dram_v pad_v dram_a pad_a vss"]
    lines += net_lines(ladder, "dram_v", "pad_v", "vss", "_v")
    lines += net_lines(ladder, "dram_a", "pad_a", "vss", "_a")
    lines.append("* coupling")
    for k in range(SECTIONS + 1):
        lines.append(f"kpair{k} l{k}_v l{k}_a {value(inductive)}")
    for k in range(1, SECTIONS + 1):
        lines.append(f"cpair{k} lad{k}_v lad{k}_a {value(capacitive * ladder.section_capacitance)}")
    lines += [".ends chan_pair", ""]
    return "\n".join(lines)


# PLOT

def plot(ladder, coupling, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(1e6, 3e9, 600)
    net = ladder_net(f, ladder)
    line = equation_net(f, SKIN)
    pair = ladder_pair(f, ladder, coupling)
    nyquist = -ladder_net([F_NYQUIST], ladder).s_db[0, 1, 0]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(f / 1e9, net.s_db[:, 1, 0], label="S21, ladder (chan_net)")
    axes.plot(f / 1e9, line.s_db[:, 1, 0], "--", label="S21, distributed line")
    axes.plot(f / 1e9, pair.s_db[:, 1, 2], label="FEXT (dram_a to pad_v)")
    axes.plot(f / 1e9, pair.s_db[:, 0, 2], label="NEXT (dram_a to dram_v)")
    axes.plot([F_NYQUIST / 1e9], [-nyquist], "ko")
    axes.annotate(f"{-nyquist:.2f} dB at 500 MHz", (F_NYQUIST / 1e9, -nyquist), (0.65, -5.0),
                  arrowprops={"arrowstyle": "-"})
    axes.set_xlim(0, 3)
    axes.set_ylim(-70, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB (50 ohm)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# REPORT

def report(ladder, coupling):
    f = np.linspace(10e6, 2e9, 400)
    net = ladder_net(f, ladder)
    for name, reference in (("branch_line", branch_net(f)), ("equation_line", equation_net(f, SKIN))):
        error_db = np.abs(net.s_db[:, 1, 0] - reference.s_db[:, 1, 0]).max()
        error_phase = np.abs(np.angle(net.s[:, 1, 0] / reference.s[:, 1, 0])).max()
        print(f"{name}_s21_error_db = {error_db:.3f}")
        print(f"{name}_s21_error_rad = {error_phase:.3f}")
    fext, next_ = crosstalk(ladder, coupling)
    print(f"skin_ohm_per_m_sqrt_hz = {SKIN:.5f}")
    print(f"loss_db_500mhz = {-ladder_net([F_NYQUIST], ladder).s_db[0, 1, 0]:.3f}")
    print(f"loss_db_1ghz = {-ladder_net([1e9], ladder).s_db[0, 1, 0]:.3f}")
    print(f"ladder_fraction = {ladder.fraction:.3f}")
    print(f"section_delay_ps = {ladder.section_delay() * 1e12:.1f}")
    print(f"flight_ps = {ladder.flight * 1e12:.1f}")
    print(f"coupling_k = {coupling[0]:.4f}")
    print(f"coupling_cm_over_c = {coupling[1]:.4f}")
    print(f"fext_peak = {fext:.4f}")
    print(f"next_peak = {next_:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Fit the channel ladder and write channel.spice.")
    parser.add_argument("--spice", type=pathlib.Path, default=SPICE_PATH)
    parser.add_argument("--plot", type=pathlib.Path, default=PLOT_PATH)
    args = parser.parse_args()

    ladder, coupling = design()
    args.spice.write_text(spice_text(ladder, coupling))
    plot(ladder, coupling, args.plot)
    report(ladder, coupling)


if __name__ == "__main__":
    main()
