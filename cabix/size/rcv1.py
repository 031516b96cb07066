def add_arguments(parser):
    pass


def run(args, argv):
    raise RuntimeError("not built yet")
