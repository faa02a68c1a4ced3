"""The logic bench's recorded cases, and their comparison between two runs of the same cases."""

# A divider edge within a flip-flop's window of a reference edge is taken one
# reference cycle apart on gates and on the RTL, and the sequencer's answer to
# a count can then move by a few cycles. Eight cycles cover that with room to
# spare and still catch a lost or extra count window.
COUNTED_TOLERANCE = 8


class ResultsError(RuntimeError):
    pass


def seen_text(seen: str, counted: dict) -> str:
    """What a check saw, with the cycles of its counted events."""
    parts = [seen] if seen else []
    parts += [f"{event} at {cycles}" for event, cycles in counted.items()]
    return ", ".join(parts)


def is_cycle(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def validated_check(case: str, check) -> dict:
    if not isinstance(check, dict):
        raise ResultsError(f"{case}: a check is not a record: {check!r:.80}")
    fields = {"check": str, "ok": bool, "seen": str, "counted": dict}
    for name, kind in fields.items():
        if not isinstance(check.get(name), kind):
            raise ResultsError(f"{case}: a check has no {kind.__name__} {name}: {check!r:.120}")
    for event, cycles in check["counted"].items():
        if not isinstance(cycles, list) or not all(is_cycle(cycle) for cycle in cycles):
            raise ResultsError(f"{case}: {check['check']}: {event} has no list of cycles: {cycles!r:.80}")
    return check


def validated_case(entry) -> dict:
    """One recorded case, or ResultsError when a field is missing or of the wrong kind."""
    if not isinstance(entry, dict) or not isinstance(entry.get("case"), str):
        raise ResultsError(f"a recorded case has no name: {entry!r:.120}")
    case = entry["case"]
    if not isinstance(entry.get("passed"), bool):
        raise ResultsError(f"{case}: no verdict")
    if not is_cycle(entry.get("cycles")):
        raise ResultsError(f"{case}: no cycle count")
    if not isinstance(entry.get("end_follows_count"), bool):
        raise ResultsError(f"{case}: does not say whether its end follows a divider count")
    if not isinstance(entry.get("checks"), list) or not entry["checks"]:
        raise ResultsError(f"{case}: no checks")
    for check in entry["checks"]:
        validated_check(case, check)
    return entry


def recorded_run(tests: dict, cases: list, resets: list) -> dict:
    """Test outcomes, cases by name and the reset result of one run, each checked for form."""
    if not tests:
        raise ResultsError("no test outcomes")
    if not all(isinstance(passed, bool) for passed in tests.values()):
        raise ResultsError("a test outcome is not a verdict")
    if not cases:
        raise ResultsError("no case was recorded")
    by_name = {}
    for entry in cases:
        entry = validated_case(entry)
        if entry["case"] in by_name:
            raise ResultsError(f"{entry['case']}: recorded twice")
        by_name[entry["case"]] = entry
    if len(resets) != 1:
        raise ResultsError(f"the reset test left {len(resets)} results, not one")
    return {"tests": dict(tests), "cases": by_name, "resets": resets}


def counted_differences(where: str, event: str, left: list, right: list) -> list[str]:
    if len(left) != len(right):
        return [f"{where}: {event} at {left} on RTL, {right} on gates"]
    apart = [(a, b) for a, b in zip(left, right) if abs(a - b) > COUNTED_TOLERANCE]
    if apart:
        return [f"{where}: {event} at {left} on RTL, {right} on gates, more than {COUNTED_TOLERANCE} cycles apart"]
    return []


def check_differences(case: str, left: list, right: list) -> list[str]:
    if [c["check"] for c in left] != [c["check"] for c in right]:
        return [f"{case}: checks differ, RTL {[c['check'] for c in left]}, gate {[c['check'] for c in right]}"]
    found = []
    for number, (a, b) in enumerate(zip(left, right), start=1):
        where = f"{case}, check {number} ({a['check']})"
        if a["ok"] != b["ok"]:
            found.append(f"{where}: {'met' if a['ok'] else 'missed'} on RTL, {'met' if b['ok'] else 'missed'} on gates")
        if a["seen"] != b["seen"]:
            found.append(f"{where}: seen {a['seen']!r} on RTL, {b['seen']!r} on gates")
        if sorted(a["counted"]) != sorted(b["counted"]):
            found.append(f"{where}: events {sorted(a['counted'])} on RTL, {sorted(b['counted'])} on gates")
            continue
        for event in sorted(a["counted"]):
            found += counted_differences(where, event, a["counted"][event], b["counted"][event])
    return found


def differences(rtl: dict, gate: dict) -> list[str]:
    """Where two recorded runs part: verdicts, check names and values exactly, counted events within tolerance."""
    found = []
    for key in sorted(set(rtl["tests"]) | set(gate["tests"])):
        if rtl["tests"].get(key) != gate["tests"].get(key):
            found.append(f"{key[0]}.{key[1]}: RTL {rtl['tests'].get(key)}, gate {gate['tests'].get(key)}")
    for case in sorted(set(rtl["cases"]) | set(gate["cases"])):
        left, right = rtl["cases"].get(case), gate["cases"].get(case)
        if left is None or right is None:
            found.append(f"{case}: recorded only in the {'gate' if left is None else 'RTL'} run")
            continue
        if left["passed"] != right["passed"]:
            found.append(f"{case}: passed {left['passed']} on RTL, {right['passed']} on gates")
        if left["end_follows_count"] != right["end_follows_count"]:
            found.append(f"{case}: the two runs disagree on whether the case's end follows a divider count")
        elif left["end_follows_count"]:
            found += counted_differences(case, "case end", [left["cycles"]], [right["cycles"]])
        elif left["cycles"] != right["cycles"]:
            found.append(f"{case}: {left['cycles']} reference cycles on RTL, {right['cycles']} on gates")
        found += check_differences(case, left["checks"], right["checks"])
    if rtl["resets"] != gate["resets"]:
        found.append(f"reset test: RTL {rtl['resets']}, gate {gate['resets']}")
    return found
