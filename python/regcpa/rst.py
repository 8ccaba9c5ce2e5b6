"""reStructuredText output for the generated tables of the datasheet and the sensitivity map."""


def simple_table(header, rows):
    """Lines of a simple table; every cell is turned into text."""
    rows = [[str(cell) for cell in row] for row in rows]
    header = [str(cell) for cell in header]
    if any(len(row) != len(header) for row in rows):
        raise ValueError("every row needs one cell for each column of the header")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]
