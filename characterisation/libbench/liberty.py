"""The bench's own Liberty reader: written apart from characterisation/libparse.py on purpose, so that
a reader bug cannot hide the same error on the writing and the checking side.

A scanner written out over the characters (no regular expressions), then a recursive reader:
    group     := NAME '(' args ')' '{' statement* '}'
    statement := NAME ':' value ';'? | NAME '(' args ')' ';' | group
A group becomes a Node with .kind, .name (first argument or ''), .simple {name: text},
.quoted (the simple attributes whose value was a quoted string), .complex {name: [args...]} and
.children (in file order).
"""


class LibertyError(Exception):
    pass


PUNCT = "{}():;,"


def scan(text):
    """Yield (kind, text, line): kind is 'word', 'str' or one punctuation character."""
    i, n, line = 0, len(text), 1
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r":
            i += 1
        elif c == "\\" and i + 1 < n and text[i + 1] in "\r\n":
            i += 1                      # line continuation: the newline itself is counted above
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise LibertyError(f"line {line}: comment never closed")
            line += text.count("\n", i, j)
            i = j + 2
        elif c == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            if j >= n:
                raise LibertyError(f"line {line}: string never closed")
            s = text[i + 1:j]
            line += s.count("\n")
            # a backslash-newline inside a quoted value list is a continuation too
            yield "str", s.replace("\\\r\n", "").replace("\\\n", ""), line
            i = j + 1
        elif c in PUNCT:
            yield c, c, line
            i += 1
        else:
            j = i
            while j < n and text[j] not in PUNCT and text[j] not in ' \t\r\n"':
                j += 1
            yield "word", text[i:j], line
            i = j


class Node:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.name = args[0] if args else ""
        self.simple, self.complex, self.children = {}, {}, []
        self.quoted = set()

    def groups(self, kind, name=None):
        return [g for g in self.children if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        g = self.groups(kind, name)
        if len(g) != 1:
            raise LibertyError(f"{self.where()}: {len(g)} '{kind}{'(' + name + ')' if name else ''}' groups, "
                               "expected one")
        return g[0]

    def get(self, attr, default=None):
        return self.simple.get(attr, default)

    def need(self, attr):
        if attr not in self.simple:
            raise LibertyError(f"{self.where()}: no '{attr}'")
        return self.simple[attr]

    def num(self, attr):
        v = self.need(attr)
        try:
            return float(v)
        except ValueError:
            raise LibertyError(f"{self.where()}: '{attr}' is not a number: {v!r}") from None

    def where(self):
        return f"{self.kind}({self.name}) at line {self.line}"


class _Reader:
    def __init__(self, text):
        self.toks = list(scan(text))
        self.k = 0

    def peek(self):
        return self.toks[self.k] if self.k < len(self.toks) else ("eof", "", -1)

    def take(self, kind=None):
        t = self.peek()
        if kind and t[0] != kind:
            raise LibertyError(f"line {t[2]}: expected {kind!r}, found {t[1]!r}")
        if t[0] == "eof":
            raise LibertyError("unexpected end of file")
        self.k += 1
        return t

    def args(self):
        self.take("(")
        out = []
        while self.peek()[0] != ")":
            t = self.take()
            if t[0] in ("word", "str"):
                out.append(t[1])
            elif t[0] != ",":
                raise LibertyError(f"line {t[2]}: {t[1]!r} inside an argument list")
        self.take(")")
        return out

    def statement(self, parent):
        kind, name, line = self.take("word")
        nxt = self.peek()[0]
        if nxt == ":":
            self.take(":")
            t = self.take()
            if t[0] not in ("word", "str"):
                raise LibertyError(f"line {t[2]}: no value for {name}")
            if name in parent.simple:
                raise LibertyError(f"line {line}: {name} given twice in {parent.where()}")
            parent.simple[name] = t[1]
            if t[0] == "str":
                parent.quoted.add(name)
            if self.peek()[0] == ";":
                self.take(";")
        elif nxt == "(":
            a = self.args()
            if self.peek()[0] == "{":
                self.take("{")
                g = Node(name, a, line)
                while self.peek()[0] != "}":
                    self.statement(g)
                self.take("}")
                parent.children.append(g)
            else:
                # complex attribute; voltage_map and friends repeat, so keep every occurrence
                parent.complex.setdefault(name, []).append(a)
                if self.peek()[0] == ";":
                    self.take(";")
        else:
            raise LibertyError(f"line {line}: {name!r} followed by {self.peek()[1]!r}")


def read(path):
    """The library group of a Liberty file."""
    with open(path) as f:
        text = f.read()
    r = _Reader(text)
    top = Node("file", [], 0)
    while r.peek()[0] != "eof":
        r.statement(top)
    libs = top.groups("library")
    if len(libs) != 1 or len(top.children) != 1 or top.simple or top.complex:
        raise LibertyError(f"{path}: expected exactly one library group")
    return libs[0]


def floats(text):
    """'1, 2.5, 3' -> [1.0, 2.5, 3.0]"""
    out = []
    for part in text.split(","):
        part = part.strip()
        try:
            out.append(float(part))
        except ValueError:
            raise LibertyError(f"not a number: {part!r}") from None
    return out


def matrix(table):
    """The values of a table group as rows (a list of lists)."""
    v = table.complex.get("values")
    if not v or len(v) != 1:
        raise LibertyError(f"{table.where()}: values missing or repeated")
    return [floats(r) for r in v[0]]


def axes(lib, table):
    """(slew index, load index, slew_is_variable_1) of a table, from its own index_* or its template."""
    tmpl = None
    for kind in ("lu_table_template", "power_lut_template"):
        got = lib.groups(kind, table.name)
        if got:
            tmpl = got[0]
    if tmpl is None:
        raise LibertyError(f"{table.where()}: template {table.name!r} not found")
    idx = {}
    for k in ("index_1", "index_2"):
        src = table.complex.get(k) or tmpl.complex.get(k)
        if not src:
            raise LibertyError(f"{table.where()}: no {k}")
        idx[k] = floats(src[0][0])
    v1, v2 = tmpl.need("variable_1"), tmpl.need("variable_2")
    slew_names = ("input_net_transition", "input_transition_time")
    load_names = ("total_output_net_capacitance",)
    if v1 in slew_names and v2 in load_names:
        return idx["index_1"], idx["index_2"], True
    if v2 in slew_names and v1 in load_names:
        return idx["index_2"], idx["index_1"], False
    raise LibertyError(f"template {tmpl.name}: variables {v1}, {v2} are not slew and load")


def value_at(lib, table, slew, load):
    """Table entry at exact index values (the bench only checks at index points)."""
    s_idx, l_idx, slew_first = axes(lib, table)
    m = matrix(table)
    i, j = s_idx.index(slew), l_idx.index(load)
    return m[i][j] if slew_first else m[j][i]
