"""Coverage map: trimmed isolation over the Smith chart at each corner."""

import numpy as np

from kelbal.coverage import (CIRCLES, FILE_NAME, ISOLATION_LIMIT_DB, MAP_VSWR, Composition, CompositionError,
                             impedance, map_grid, reflection)

# Colour bands of the map, in dB
LEVELS = np.arange(10.0, 70.1, 5.0)


def isolation_map(composition, grid=None):
    """Reflection coefficients and the isolation that the trim on the composition reaches at each."""
    grid = map_grid() if grid is None else np.asarray(grid, dtype=complex)
    isolation = np.array([composition.trim(z).isolation_db() for z in impedance(grid)])
    if not np.all(np.isfinite(isolation)):
        raise CompositionError(f"non-finite isolation on the map at {composition.corner}")
    return grid, isolation


def plot_coverage(folders_by_corner, path, grid=None):
    """Draw the map of each corner (2 by 2) from the composition that the coverage bench wrote."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.tri import Triangulation

    if not 1 <= len(folders_by_corner) <= 4:
        raise CompositionError(f"{len(folders_by_corner)} corners for a 2 by 2 map")
    maps = {}
    for corner, folder in folders_by_corner.items():
        composition = Composition.read(folder / FILE_NAME)
        if composition.corner != corner:
            raise CompositionError(f"{folder / FILE_NAME} holds corner {composition.corner}, not {corner}")
        maps[corner] = isolation_map(composition, grid)

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 5.8), dpi=80, sharex=True, sharey=True, layout="constrained")
    edge = reflection(MAP_VSWR)
    angles = np.linspace(0, 2 * np.pi, 181)
    styles = dict(zip(CIRCLES, ("--", ":")))
    for plot, (corner, (points, isolation)) in zip(axes.flat, maps.items()):
        mesh = Triangulation(points.real, points.imag)
        shade = plot.tricontourf(mesh, isolation, levels=LEVELS, cmap="viridis", extend="both")
        plot.tricontour(mesh, isolation, levels=[ISOLATION_LIMIT_DB], colors="white", linewidths=1.0)

        # Mark the VSWR circles and the edge of the map
        for name, vswr in CIRCLES.items():
            radius = reflection(vswr)
            plot.plot(radius * np.cos(angles), radius * np.sin(angles), color="red", linestyle=styles[name],
                      linewidth=1.3, label=f"VSWR {vswr:g}")
        plot.plot(edge * np.cos(angles), edge * np.sin(angles), color="grey", linewidth=0.8)
        plot.plot([0], [0], marker="+", color="red")
        plot.set_title(corner, fontsize=9)
        plot.set_aspect("equal")
        plot.tick_params(labelsize=7)
    for plot in axes.flat[len(maps):]:
        plot.set_visible(False)
    for plot in axes[1]:
        plot.set_xlabel("Re(Γ)", fontsize=8)
    for plot in axes[:, 0]:
        plot.set_ylabel("Im(Γ)", fontsize=8)
    handles, labels = axes.flat[0].get_legend_handles_labels()
    handles.append(Line2D([], [], color="white", linewidth=1.0))
    labels.append(f"{ISOLATION_LIMIT_DB:g} dB reached")
    figure.legend(handles, labels, loc="outside lower center", ncols=3, fontsize=7, facecolor="0.6")
    bar = figure.colorbar(shade, ax=axes, shrink=0.8)
    bar.set_label("Isolation after trim (dB)", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.savefig(path)
    plt.close(figure)
    return {corner: isolation for corner, (_, isolation) in maps.items()}
