import sys
from collections.abc import MutableSet


class OrderedSet(MutableSet):
    """A set that iterates in insertion order, whatever the hashes of its members."""

    def __init__(self, items=()):
        self._items = dict.fromkeys(items)

    def __contains__(self, item):
        return item in self._items

    def __iter__(self):
        return iter(self._items)

    def __len__(self):
        return len(self._items)

    def __repr__(self):
        return f"OrderedSet({list(self._items)!r})"

    __hash__ = None

    def add(self, item):
        self._items[item] = None

    def discard(self, item):
        self._items.pop(item, None)

    def update(self, *others):
        for other in others:
            self._items.update(dict.fromkeys(other))

    def copy(self):
        return OrderedSet(self._items)

    def union(self, *others):
        result = self.copy()
        result.update(*others)
        return result

    def difference(self, *others):
        return OrderedSet(item for item in self._items if not any(item in other for other in others))

    def intersection(self, *others):
        return OrderedSet(item for item in self._items if all(item in other for other in others))

    def issubset(self, other):
        return all(item in other for item in self._items)

    def issuperset(self, other):
        return all(item in self._items for item in other)


def order_sets():
    # Routing nodes and transistor keys are tuples holding None, and before Python 3.12
    # hash(None) is the object's address, so lclayout's sets iterated in a different order
    # on every run and on every interpreter. Every set() that lclayout builds is made an
    # insertion-ordered one instead; its set literals hold only net names and numbers.
    import lclayout.standalone  # noqa: F401 (loads the modules to patch)
    import lclayout.writer.gds_writer  # noqa: F401

    patched = []
    for name, module in sorted(sys.modules.items()):
        if (name == "lclayout" or name.startswith("lclayout.")) and module is not None:
            module.set = OrderedSet
            patched.append(name)
    return patched


def main(argv=None):
    order_sets()
    from lclayout.standalone import main as lclayout_main

    sys.argv = ["lclayout"] + list(sys.argv[1:] if argv is None else argv)
    return lclayout_main()


if __name__ == "__main__":
    sys.exit(main())
