#!/usr/bin/env python3
"""Self-test of signoff/doc_figures.py (`make test-docs`).

1. The damaged copies of tests/cases/doc_figures_damage.txt: a document copied and changed
   must give a message holding the case's text; a report changed in a copy of reports/ must
   make the generated reports' check give it; 'pass' cases must give no message.
2. The case folders (--cases DIR, repeatable; tests/fixtures/c-doc-figures and the folder
   beside the clone): each numbered item of DIR/README.md is read and run:
   - "At commit HASH the CELL row says ...": that commit's copy of the document named in the
     item must fail, with a message on the CELL row; "changed by one site (S um)": every row
     of the document's area table one site wider and narrower must fail, the document as it is
     must pass;
   - "a run whose ci_time.md differs from the figure in the printed list must fail": a copy of
     reports/ whose ci_time.md has its wall time (0.1 min) or CPU time (1 CPU-min) changed
     either way must fail, the copy as it is must pass.
   An item that matches neither is an error: the case is not silently skipped.
3. A failed run's reports/ci_time.md (signoff/ci_time.py given make test's exit status 1) must
   leave both CI budget rows of the list "not measured"; a passed run's must be quoted.

usage: tests/docs/test_doc_figures.py [--cases DIR]...      exit 1 when a case is not as expected
Copies go to build/test-docs/.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import doc_figures as df  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "doc_figures_damage.txt")
WORK = os.path.join(ROOT, "build", "test-docs")


class CaseError(Exception):
    pass


def shift(match, delta):
    """The text of `match` with the number of its group 1 moved by delta, same decimals."""
    text = match.group(1)
    dec = len(text.split(".")[1]) if "." in text else 0
    d = len(delta.split(".")[1]) if "." in delta else 0
    new = f"{float(text) + float(delta):.{max(dec, d)}f}"
    whole = match.group(0)
    a, b = match.start(1) - match.start(0), match.end(1) - match.start(0)
    return whole[:a] + new + whole[b:]


def damage(text, pattern, to, where):
    rx = re.compile(pattern)
    if not rx.search(text):
        raise CaseError(f"{where}: '{pattern}' matches nothing")
    if re.fullmatch(r"[-+]\d+(\.\d+)?", to):
        if rx.groups < 1:
            raise CaseError(f"{where}: a number change needs a group in '{pattern}'")
        return rx.sub(lambda m: shift(m, to), text, count=1)
    return rx.sub(to.replace("\\n", "\n"), text, count=1)


def messages(src, docs=None, reports=False):
    """Messages of the check, a DocError's text among them."""
    try:
        if reports:
            return df.generated_reports(src)
        return df.check(src, docs, reports=False)
    except df.DocError as e:
        return [f"error: {e}"]


def copy_reports(dest):
    shutil.rmtree(dest, ignore_errors=True)
    shutil.copytree(os.path.join(ROOT, "reports"), dest)
    return dest


def verdict(name, msgs, expect):
    """(ok, line) for a case that must pass (expect 'pass') or fail with `expect` in a message."""
    if expect == "pass":
        ok = not msgs
        got = "passes" if ok else f"fails: {msgs[0]}"
    else:
        hit = [m for m in msgs if expect in m]
        ok = bool(hit)
        got = f"fails: {hit[0]}" if hit else (f"fails without '{expect}': {msgs[0]}" if msgs
                                              else "passes")
    return ok, f"{'ok  ' if ok else 'FAIL'} {name}: {got}"


def damage_cases(src):
    results = []
    with open(CASES) as f:
        lines = f.read().splitlines()
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [x.strip() for x in line.split(" ; ")]
        if len(fields) != 5:
            raise CaseError(f"{CASES}:{n}: {len(fields)} fields, want id ; FILE ; FROM ; TO ; expect")
        cid, rel, pattern, to, expect = fields
        where = f"{os.path.relpath(CASES, ROOT)}:{n} ({cid})"
        work = os.path.join(WORK, cid)
        os.makedirs(work, exist_ok=True)
        if rel.startswith("reports/"):
            reports = copy_reports(os.path.join(work, "reports"))
            path = os.path.join(reports, os.path.basename(rel))
            with open(path) as f:
                text = damage(f.read(), pattern, to, where)
            with open(path, "w") as f:
                f.write(text)
            msgs = messages(df.Sources(reports=reports), reports=True)
        else:
            with open(os.path.join(ROOT, rel)) as f:
                text = damage(f.read(), pattern, to, where)
            # the copy keeps the document's name (the message names it), in its own folder
            path = os.path.join(work, rel)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as f:
                f.write(text)
            msgs = messages(src, [path])
        results.append(verdict(cid, msgs, expect))
    return results


# ---- the case folders ------------------------------------------------------------------------

def items(readme):
    """Numbered items of a case README: [(number, text)] with wrapped lines joined."""
    out = []
    for line in open(readme).read().splitlines():
        m = re.match(r"^(\d+)\.\s+(.*)$", line)
        if m:
            out.append([int(m.group(1)), m.group(2)])
        elif out and line.startswith(" "):
            out[-1][1] += " " + line.strip()
    return [(n, t) for n, t in out]


def git_show(commit, rel):
    r = subprocess.run(["git", "-C", ROOT, "show", f"{commit}:{rel}"], capture_output=True, text=True)
    if r.returncode != 0:
        raise CaseError(f"git show {commit}:{rel}: {r.stderr.strip()} (a clone with its history "
                        "is needed)")
    return r.stdout


def area_rows(text, rel):
    """Cells of the area table of a document: the arguments of its lef-area block."""
    return [c for kind, args, _, _ in df.blocks(text.splitlines(), rel) if kind == "lef-area"
            for c in args]


def old_document(src, name, n, text, work):
    m = re.search(r"(docs/\S+\.md)", text)
    c = re.search(r"At commit ([0-9a-f]{7,40}) the (\S+) row says", text)
    if not (m and c):
        raise CaseError(f"{name}:{n}: an item on a document names no document or commit")
    rel, commit, cell = m.group(1), c.group(1), c.group(2)
    results = []
    path = os.path.join(work, commit, rel)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(git_show(commit, rel))
    results.append(verdict(f"{name} item {n}: {rel} at {commit}", messages(src, [path]),
                           f"row {cell}"))
    s = re.search(r"changed by one site \(([\d.]+) um\)", text)
    if s:
        site = s.group(1)
        with open(os.path.join(ROOT, rel)) as f:
            now = f.read()
        path = os.path.join(work, "now", rel)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write(now)
        results.append(verdict(f"{name} item {n}: {rel} as it is", messages(src, [path]), "pass"))
        cells = area_rows(now, rel)
        if not cells:
            raise CaseError(f"{name}:{n}: {rel} has no area table to damage")
        for cell in cells:
            for sign in "+-":
                pattern = rf"\| {re.escape(cell)} \| ([\d.]+) x"
                path = os.path.join(work, f"{cell}{sign}", rel)
                os.makedirs(os.path.dirname(path), exist_ok=True)
                with open(path, "w") as f:
                    f.write(damage(now, pattern, sign + site, f"{name}:{n}"))
                results.append(verdict(f"{name} item {n}: {rel}, {cell} {sign}{site} um",
                                       messages(src, [path]), cell))
    return results


def ci_time_item(name, n, work):
    results = []
    base = copy_reports(os.path.join(work, "as-is", "reports"))
    results.append(verdict(f"{name} item {n}: reports as they are",
                           messages(df.Sources(reports=base), reports=True), "pass"))
    for label, pattern, delta in (("wall +0.1 min", r"s wall \(([\d.]+) min\)", "+0.1"),
                                  ("wall -0.1 min", r"s wall \(([\d.]+) min\)", "-0.1"),
                                  ("CPU +1 CPU-min", r", (\d+) CPU-min\*\*", "+1"),
                                  ("CPU -1 CPU-min", r", (\d+) CPU-min\*\*", "-1")):
        reports = copy_reports(os.path.join(work, label.replace(" ", "_"), "reports"))
        path = os.path.join(reports, "ci_time.md")
        with open(path) as f:
            text = damage(f.read(), pattern, delta, f"{name}:{n}")
        with open(path, "w") as f:
            f.write(text)
        results.append(verdict(f"{name} item {n}: ci_time.md {label}, the list not drawn again",
                               messages(df.Sources(reports=reports), reports=True),
                               "reports/unmet.md"))
    return results


def failed_run_cases():
    """reports/ci_time.md of a failed make test (signoff/ci_time.py with its exit status) is no
    figure: the list drawn from it says the two CI budget rows were not measured; a passed run
    of the same times is quoted."""
    results = []
    for status in (0, 1):
        reports = copy_reports(os.path.join(WORK, f"ci-status-{status}", "reports"))
        r = subprocess.run([sys.executable, os.path.join(ROOT, "signoff", "ci_time.py"),
                            os.path.join(WORK, "no-timing-log"), "0", "60", "600", "8", str(status)],
                           capture_output=True, text=True, check=True)
        with open(os.path.join(reports, "ci_time.md"), "w") as f:
            f.write(r.stdout)
        df.unmetmod.use_reports(reports)
        _, L, _ = df.unmetmod.draw(df.Sources(reports=reports).spec)
        ci = {row[1]: row[3] for row in L.met + L.unmet if row[4] == "bash .ci/run"}
        want = ({"1.0 min (reports/ci_time.md)", "10 CPU-min (reports/ci_time.md)"} if status == 0
                else {"not measured"})
        ok = len(ci) == 2 and set(ci.values()) == want
        results.append((ok, f"{'ok  ' if ok else 'FAIL'} ci_time.md of a make test that exited "
                            f"{status}: the list's CI rows say {sorted(set(ci.values()))}"))
    return results


def case_folder(src, folder):
    readme = os.path.join(folder, "README.md")
    name = os.path.relpath(readme, ROOT) if readme.startswith(ROOT) else readme
    work = os.path.join(WORK, "cases", re.sub(r"\W+", "_", os.path.abspath(folder)))
    results = []
    its = items(readme)
    if not its:
        raise CaseError(f"{name}: no numbered item")
    for n, text in its:
        if "At commit" in text:
            results += old_document(src, name, n, text, work)
        elif re.search(r"ci_time\.md differs from the figure in the printed list must fail", text):
            results += ci_time_item(name, n, work)
        else:
            raise CaseError(f"{name}:{n}: item not understood: {text[:80]}...")
    return results


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cases", action="append", default=[],
                    help="a case folder with README.md (repeatable)")
    a = ap.parse_args()
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    try:
        src = df.Sources()
        results = damage_cases(src) + failed_run_cases()
        seen = {}
        for folder in a.cases:
            text = open(os.path.join(folder, "README.md")).read()
            if text in seen:
                print(f"test-docs: {folder}/README.md equals {seen[text]}/README.md: run once")
                continue
            seen[text] = folder
            results += case_folder(src, folder)
    except (CaseError, df.DocError, OSError) as e:
        print(f"test-docs: {e}", file=sys.stderr)
        return 2
    for _, line in results:
        print(line)
    bad = [line for ok, line in results if not ok]
    print(f"test-docs: {len(results) - len(bad)} of {len(results)} cases as expected")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
