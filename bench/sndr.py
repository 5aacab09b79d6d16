from wrachop import blocks, ngspice


def main():
    where = ngspice.corner()
    parameters = blocks.parameters(where, where.folder)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")

    from wrachop import model
    result = model.sndr(parameters, where.folder, seed=where.seed)
    print(f"sndr_db = {result['sndr_db']:.2f}")


if __name__ == "__main__":
    ngspice.bench(main)
