# ----------------------------------------------------------------------------
# set_report.py: SET width plots, threshold LET and the sources' ratio
# ----------------------------------------------------------------------------


class SetReportError(RuntimeError):
    pass


def write_reports(results, out, run):
    raise SetReportError("not built yet")
