# ----------------------------------------------------------------------
# rst.py
# reStructuredText pieces of the generated reports
# ----------------------------------------------------------------------

import textwrap


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 72, break_on_hyphens=False,
                         break_long_words=False) + [""]


def heading(title):
    return [title, "=" * len(title), ""]


def table(header, rows, widths, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             "   :widths: " + " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]
