"""Bench sequences"""

import unittest

from vicsa import pattern


def replay(accesses):
    """Read and write the sequence into a memory of words, returning each
    read with the word that the memory holds."""
    memory, reads = {}, []
    for access in accesses:
        if access.op == "write":
            memory[access.address] = access.data
        elif access.op == "read":
            reads.append((access, memory.get(access.address)))
    return reads


class MacroSequenceTest(unittest.TestCase):

    def setUp(self):
        self.accesses = pattern.macro_accesses()

    def test_reads_what_was_written(self):
        print("every read of the macro expects the word that the memory holds")
        for access, held in replay(self.accesses):
            self.assertEqual(access.data, held, access)

    def test_every_row_with_both_values(self):
        print("every row is read once with its word and once with the complement")
        seen = [(access.row, access.column, access.data) for access, _ in replay(self.accesses)]
        self.assertEqual(len(seen), len(set(seen)))
        self.assertEqual(len(seen) * pattern.WORD_BITS, 128)
        for row in range(16):
            values = {data for read_row, column, data in seen if read_row == row}
            self.assertEqual(values, {pattern.macro_data(row), pattern.macro_data(row) ^ 0xF}, row)
            self.assertTrue(all(column == row % 4 for read_row, column, _ in seen if read_row == row))

    def test_write_then_opposite_read(self):
        print("each write but the first into a column is followed by a read of the opposite word there")
        first = set()
        for access, after in zip(self.accesses, self.accesses[1:] + [None]):
            if access.op != "write":
                continue
            if access.column not in first:
                first.add(access.column)
                self.assertEqual(after.op, "write")
                continue
            self.assertEqual(after.op, "read", access)
            self.assertEqual(after.column, access.column)
            self.assertEqual(after.data, access.data ^ 0xF)

    def test_length(self):
        print("the macro pattern is 32 writes and 32 reads")
        operations = [access.op for access in self.accesses]
        self.assertEqual((operations.count("write"), operations.count("read")), (32, 32))


class AccessSequenceTest(unittest.TestCase):

    def test_reads_of_slowest_cell_move_every_output(self):
        print("each read of row 15 but the first follows a read of the complement")
        reads = [access for access, _ in replay(pattern.access_accesses())]
        for access, held in replay(pattern.access_accesses()):
            self.assertEqual(access.data, held)
        slow = [index for index, access in enumerate(reads) if access.row == 15]
        self.assertEqual(len(slow), 2)
        for index in slow:
            self.assertGreater(index, 0)
            self.assertEqual(reads[index].data ^ reads[index - 1].data, 0xF)
        self.assertEqual({reads[index].data for index in slow}, {0x0, 0xF})

    def test_reads_after_the_bias_limit(self):
        print("every read of the access bench comes after the 200 ns bias start-up limit, and before calibration would end")
        timed = pattern.schedule(pattern.access_accesses())
        reads = [pattern.edge_ns(index) for index, access in timed if access.op == "read"]
        self.assertGreater(min(reads), pattern.RAMP_NS + 200.0)
        self.assertLess(timed[0][0], pattern.RESET_EDGES + pattern.CAL_EDGES)
        self.assertEqual(pattern.schedule(pattern.macro_accesses())[0][0], pattern.RESET_EDGES + pattern.CAL_EDGES)


class RecalSequenceTest(unittest.TestCase):

    def setUp(self):
        self.accesses = pattern.recal_accesses()

    def test_reads_back_every_word(self):
        print("the recalibration pattern reads back each of the 16 words it wrote, every output moving")
        reads = replay(self.accesses)
        for access, held in reads:
            self.assertEqual(access.data, held, access)
        self.assertEqual(sorted(access.row for access, _ in reads), list(range(16)))
        self.assertEqual(len(reads) * pattern.WORD_BITS, 64)
        for (before, _), (after, _) in zip(reads, reads[1:]):
            self.assertEqual(before.data ^ after.data, 0xF)

    def test_idle_around_the_request(self):
        print("only idle cycles surround the request, through the ramp and the search")
        operations = [access.op for access in self.accesses]
        self.assertEqual(operations.count("request"), 1)
        request = operations.index("request")
        last_write = max(number for number, op in enumerate(operations) if op == "write")
        first_read = operations.index("read")
        self.assertTrue(last_write < request < first_read)
        self.assertEqual(set(operations[last_write + 1:request] + operations[request + 1:first_read]), {"idle"})
        self.assertEqual(first_read - request, pattern.RECAL_EDGES)

    def test_request_after_the_ramp(self):
        print("REQ rises after the supply ramp ends, and the ramp starts after the last write")
        start, stop = pattern.recal_ramp_ns(self.accesses)
        self.assertGreaterEqual(stop - start, 200.0)
        last_write = max(index for index, access in pattern.schedule(self.accesses) if access.op == "write")
        self.assertGreaterEqual(start, pattern.edge_ns(last_write + 1))
        self.assertGreater(pattern.request_ns(self.accesses)[0], stop)

    def test_req_column(self):
        print("REQ is high for the request cycle alone, and never in the other sequences")
        for name, sequence in pattern.SEQUENCES.items():
            accesses = sequence()
            lines = pattern.vector_lines(accesses)
            column = lines[0].split()[1:].index("REQ") + 1
            high = [float(line.split()[0]) * 1e9 for line in lines[1:] if line.split()[column] == "1s"]
            if name == "recal":
                request = pattern.request_ns(accesses)[0]
                self.assertAlmostEqual(min(high), request, places=6)
                self.assertLess(max(high), request + pattern.PERIOD_NS)
            else:
                self.assertEqual(high, [], name)


class ScheduleTest(unittest.TestCase):

    def test_vectors_follow_the_schedule(self):
        print("the vector file holds one rising clock edge per cycle and releases reset once")
        accesses = pattern.access_accesses()
        lines = pattern.vector_lines(accesses)
        self.assertEqual(lines[0].split()[1:], pattern.SIGNALS)
        clock = [int(line.split()[1][0]) for line in lines[1:]]
        rises = sum(1 for before, now in zip(clock, clock[1:]) if now > before) + clock[0]
        self.assertEqual(rises, pattern.last_edge(accesses) + 1)
        reset = [int(line.split()[2][0]) for line in lines[1:]]
        self.assertEqual(reset.count(1) > 0 and reset.index(1) > 0, True)
        self.assertEqual(sorted(reset), reset)
        self.assertLess(pattern.reset_release_ns(), pattern.edge_ns(pattern.RESET_EDGES))
        self.assertGreater(pattern.reset_release_ns(), pattern.edge_ns(pattern.RESET_EDGES - 1))


if __name__ == "__main__":
    unittest.main()


class ResetSequenceTest(unittest.TestCase):

    def test_reads_back_every_word(self):
        print("each reset pattern reads back the 17 words it wrote")
        for interrupted in ("write", "read"):
            accesses = pattern.reset_accesses(interrupted)
            reads = replay(accesses)
            for access, held in reads:
                self.assertEqual(access.data, held, access)
            reset = [access.op for access in accesses].index("reset")
            words = {(access.row, access.column) for access in accesses[reset:] if access.op == "read"}
            self.assertEqual(len(words), 17)
            self.assertIn((4, 0), words)
            self.assertIn((4, 1), words)

    def test_victim_word_differs_in_every_bit(self):
        print("the word written beside row 4's column-0 word differs from it in every bit")
        words = {(word.row, word.column): word.data for word in pattern.reset_words()}
        self.assertEqual(words[(4, 0)] ^ words[(4, 1)], 0xF)

    def test_reset_falls_inside_the_access(self):
        print("RST_N falls 3 ns after the edge of the interrupted write or read and rises after the hold")
        for interrupted in ("write", "read"):
            accesses = pattern.reset_accesses(interrupted)
            timed = pattern.schedule(accesses)
            first = next(number for number, (_, access) in enumerate(timed) if access.op == "reset")
            index, access = timed[first - 1]
            self.assertEqual(access.op, interrupted)
            self.assertEqual((access.row, access.column), (4, 1))
            asserted, released = pattern.reset_window_ns(accesses)
            self.assertAlmostEqual(asserted, pattern.edge_ns(index) + 3.0)
            self.assertAlmostEqual(released, pattern.edge_ns(index + pattern.RESET_HOLD_CYCLES) + 5.0)
            following = [access.op for _, access in timed[first + pattern.RESET_HOLD_CYCLES:]]
            self.assertEqual(following[:pattern.CAL_EDGES], ["idle"] * pattern.CAL_EDGES)
            self.assertEqual(following[pattern.CAL_EDGES], "read")

    def test_rst_n_column(self):
        print("RST_N is low at power-up and again from the assertion to the release, and nowhere else")
        for interrupted in ("write", "read"):
            accesses = pattern.reset_accesses(interrupted)
            lines = pattern.vector_lines(accesses)
            column = lines[0].split()[1:].index("RST_N") + 1
            levels = [(float(line.split()[0]) * 1e9, line.split()[column]) for line in lines[1:]]
            changes = [moment for (moment, level), (_, previous) in zip(levels[1:], levels) if level != previous]
            asserted, released = pattern.reset_window_ns(accesses)
            self.assertEqual([round(moment, 6) for moment in changes],
                             [round(pattern.reset_release_ns(), 6), round(asserted, 6), round(released, 6)])

    def test_bad_reset_patterns(self):
        print("a reset that interrupts no access, or an unknown access kind, is refused")
        with self.assertRaises(ValueError):
            pattern.reset_accesses("idle")
        accesses = [pattern.Access("idle"), pattern.Access("reset")]
        with self.assertRaises(ValueError):
            pattern.reset_window_ns(accesses)
        self.assertIsNone(pattern.reset_window_ns(pattern.recal_accesses()))
