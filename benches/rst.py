# ----------------------------------------------------------------------
# rst.py
# reStructuredText pieces of the generated reports
# ----------------------------------------------------------------------

import subprocess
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


def commit(root, own, fail):
    """Short hash of HEAD, marked when tracked files other than `own` have changed."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    mine = {str(path.relative_to(root)) for path in own}
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if not line.startswith("??") and line[3:] not in mine]
    return head + (" plus uncommitted changes" if changed else "")
