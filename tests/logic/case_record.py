# Checks and record of one cocotb case
import json

from cocotb.types import LogicArray


class CaseRecord:
    """Counts the checks of one case, reads outputs that must be resolved, and writes the case's record."""

    def __init__(self, dut, case, record):
        if record is None:
            raise RuntimeError("the record file of the bench is not set")
        self.dut = dut
        self.case = case
        self.record = record
        self.checks = 0
        self.failures = 0

    def check(self, ok, message):
        self.checks += 1
        if not ok:
            self.failures += 1
            if self.failures <= 20:
                self.dut._log.error("FAIL %s: %s", self.case, message)
        return ok

    def read(self, signal):
        value = signal.value
        if not value.is_resolvable:
            self.check(False, f"{signal._name} is {value}")
            return None
        return value.to_unsigned() if isinstance(value, LogicArray) else int(value)

    def close(self, summary=""):
        with open(self.record, "a") as handle:
            handle.write(json.dumps({"case": self.case, "checks": self.checks, "failures": self.failures}) + "\n")
        self.dut._log.info("%s: %s%d checks, %d failed", self.case, summary, self.checks, self.failures)
