def pyplot():
    """matplotlib's pyplot on the file-only Agg backend, imported only by the commands that plot."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def save(figure, path, caption):
    """Write a PNG with the command and commit that made it along its foot, and free the figure."""
    figure.text(0.01, 0.005, caption, fontsize=6, wrap=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)
